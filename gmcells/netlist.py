# =============================================================================
# netlist.py : SPICE and CDL views from one device list
# =============================================================================

from dataclasses import dataclass, field


@dataclass
class Device:
    name: str
    model: str
    pins: list
    params: dict = field(default_factory=dict)
    kind: str = "mos"


# parameters written for each kind of device, in order
KEYS = {"mos": ("w", "l", "ng", "m"), "res": ("w", "l", "b", "m"), "cap": ("w", "l", "m")}


def _params(params, keys):
    return " ".join("%s=%s" % (key, params[key]) for key in keys if key in params)


def spice_line(device):
    if device.kind == "tap":
        return ("X%s %s %s R=%.6g %s" % (device.name, " ".join(device.pins), device.model,
                                         tap_resistance(device),
                                         _params(device.params, ("w", "l")))).rstrip()
    if device.kind in KEYS:
        return "X%s %s %s %s" % (device.name, " ".join(device.pins), device.model,
                                 _params(device.params, KEYS[device.kind]))
    raise ValueError("unknown device kind %r" % device.kind)


def tap_geometry(device):
    """Area in um2 and perimeter in um of a tap, from A and P or from w and l."""
    from gmcells import devices

    if "A" in device.params:
        return float(device.params["A"]), float(device.params["P"])
    width = devices.microns(device.params["w"])
    height = devices.microns(device.params["l"])
    return width * height, 2 * (width + height)


def tap_resistance(device):
    # area and perimeter terms in parallel, as the kit's schematic symbols compute it
    from gmcells import devices, kit

    area, perimeter = tap_geometry(device)
    area_term = devices.microns(kit.rule(device.model + "_raspec")) * 1e-6
    perimeter_term = devices.microns(kit.rule(device.model + "_rpspec")) * 1e-6
    return 1.0 / (area * 1e-12 / area_term + perimeter * 1e-6 / perimeter_term)


def rppd_resistance(w_um, l_um, bends=0, multiplier=1):
    """Nominal rppd resistance in ohm, heads included, as the kit's symbol gives it."""
    from gmcells import devices, kit

    sheet = float(kit.rule("rppdG2_rspec"))
    heads = 2 * float(kit.rule("rppd_rzspec")) * 1e6
    width = w_um + devices.microns(kit.rule("rppdG2_lwd"))
    space = devices.microns(kit.rule("rppd_defPS"))
    kappa = float(kit.rule("rppd_kappa"))
    body = (bends + 1) * l_um + (2 / kappa * width + space) * bends
    return (heads / w_um + sheet * body / width) / multiplier


def resistance(device):
    from gmcells import devices

    return rppd_resistance(devices.microns(device.params["w"]),
                           devices.microns(device.params["l"]),
                           int(device.params.get("b", 0)), int(device.params.get("m", 1)))


def cdl_line(device):
    # the kit's LVS reader takes MOS as M cards and taps as R cards with A and P
    if device.kind in ("mos", "cap"):
        return "%s%s %s %s %s" % ("M" if device.kind == "mos" else "C", device.name,
                                  " ".join(device.pins), device.model,
                                  _params(device.params, KEYS[device.kind]))
    if device.kind == "tap":
        area, perimeter = tap_geometry(device)
        return "R%s %s %s A=%.10gp P=%.10gu" % (device.name, " ".join(device.pins),
                                                device.model, area, perimeter)

    # rppd as the kit's symbols write it, with the body after $SUB
    if device.kind == "res":
        first, second, body = device.pins
        return "R%s %s %s %.6g $SUB=%s $[%s] %s" % (device.name, first, second,
                                                   resistance(device), body, device.model,
                                                   _params(device.params, KEYS["res"]))
    raise ValueError("unknown device kind %r" % device.kind)


def subckt(name, ports, devices, line):
    text = [".subckt %s %s" % (name, " ".join(ports))]
    text += [line(device) for device in devices]
    text.append(".ends %s" % name)
    return "\n".join(text) + "\n"


def write_views(name, ports, devices, spice_path, cdl_path, note=""):
    header = "* %s%s\n" % (name, (" : " + note) if note else "")
    with open(spice_path, "w") as handle:
        handle.write(header + subckt(name, ports, devices, spice_line))
    with open(cdl_path, "w") as handle:
        handle.write(header + subckt(name, ports, devices, cdl_line))
