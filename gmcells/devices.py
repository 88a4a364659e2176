# =============================================================================
# devices.py : SG13_dev PCell placement with parameter checks
# =============================================================================

import re

from gmcells import kit

MOS_MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
TAP_MODELS = {"ptap1": "ptap1", "ntap1": "ntap1"}

_SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ParameterError(ValueError):
    pass


def microns(text):
    """Value of a PCell string such as '2u' or '130n', in um."""
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([munpf]?)\s*",
                         str(text))
    if not match:
        raise ParameterError("cannot read length %r" % (text,))
    return float(match.group(1)) * _SCALE[match.group(2)] * 1e6


def length(value_um):
    """PCell string of a length in um, on the 1 nm step."""
    nanometres = round(value_um * 1000)
    if abs(nanometres - value_um * 1000) > 1e-6:
        raise ParameterError("length %g um is off the 1 nm step" % value_um)
    return "%gu" % (nanometres / 1000)


def _on_step(value_um, step_um):
    steps = value_um / step_um
    return abs(steps - round(steps)) < 1e-6


# -----------------------------------------------------------------------------
# Parameter checks
# -----------------------------------------------------------------------------

def check_mos(kind, params):
    if kind not in MOS_MODELS:
        raise ParameterError("device %r is not nmos or pmos" % (kind,))
    for key in ("w", "l", "ng"):
        if key not in params:
            raise ParameterError("%s: parameter %s missing" % (kind, key))
    width = microns(params["w"])
    gate_length = microns(params["l"])
    try:
        fingers = int(params["ng"])
    except ValueError:
        raise ParameterError("%s: ng=%r is not an integer" % (kind, params["ng"]))
    if fingers < 1:
        raise ParameterError("%s: ng=%d must be at least 1" % (kind, fingers))
    finger = width / fingers
    minimum_w = microns(kit.rule(kind + "_minW"))
    minimum_l = microns(kit.rule(kind + "_minL"))
    maximum_w = microns(kit.rule(kind + "_maxW"))
    if gate_length < minimum_l - 1e-9:
        raise ParameterError("%s: l=%s is below %g um" % (kind, params["l"], minimum_l))
    if finger < minimum_w - 1e-9:
        raise ParameterError("%s: w/ng=%g um is below %g um" % (kind, finger, minimum_w))
    if finger > maximum_w + 1e-9:
        raise ParameterError("%s: w/ng=%g um is above %g um" % (kind, finger, maximum_w))

    # narrow fingers off the 10 nm step are drawn without contacts
    if finger < 0.3 - 1e-9 and not _on_step(finger, 0.01):
        raise ParameterError("%s: w/ng=%g um under 0.3 um must be a multiple of 10 nm"
                             % (kind, finger))
    if not _on_step(finger, kit.grid()) or not _on_step(gate_length, kit.grid()):
        raise ParameterError("%s: w/ng and l must lie on the %g um grid"
                             % (kind, kit.grid()))


def check_tap(kind, params):
    if kind not in TAP_MODELS:
        raise ParameterError("tap %r is not ptap1 or ntap1" % (kind,))
    width = microns(params["w"])
    height = microns(params["l"])
    minimum = microns(kit.rule(kind + "_minLW"))
    if min(width, height) < minimum - 1e-9:
        raise ParameterError("%s: w and l must be at least %g um" % (kind, minimum))

    # the kit's DRC wants the well tap at least as wide as NBL.a
    if kind == "ntap1" and width < kit.rule("NBL_a") - 1e-9:
        raise ParameterError("ntap1: w=%s must be at least %g um"
                             % (params["w"], kit.rule("NBL_a")))
    for value in (width, height):
        if not _on_step(value, kit.grid()):
            raise ParameterError("%s: w and l must lie on the %g um grid" % (kind, kit.grid()))


def _sizes(kind, params, keys):
    for key in keys:
        if key not in params:
            raise ParameterError("%s: parameter %s missing" % (kind, key))
    values = [microns(params[key]) for key in keys]
    for value in values:
        if not _on_step(value, kit.grid()):
            raise ParameterError("%s: %s must lie on the %g um grid"
                                 % (kind, " and ".join(keys), kit.grid()))
    return values


def check_rppd(params):
    width, body = _sizes("rppd", params, ("w", "l"))
    if width < microns(kit.rule("rppd_minW")) - 1e-9:
        raise ParameterError("rppd: w=%s is below %s" % (params["w"], kit.rule("rppd_minW")))
    if body < microns(kit.rule("rppd_minL")) - 1e-9:
        raise ParameterError("rppd: l=%s is below %s" % (params["l"], kit.rule("rppd_minL")))

    # a bent body simulates shorter than the kit's deck extracts it
    if str(params.get("b", "0")).strip() != "0":
        raise ParameterError("rppd: b=%s, units are drawn straight (b=0)" % params["b"])


def check_cmim(params):
    width, height = _sizes("cmim", params, ("w", "l"))
    minimum = microns(kit.rule("cmim_minLW"))
    if min(width, height) < minimum - 1e-9:
        raise ParameterError("cmim: w and l must be at least %g um" % minimum)
    if width * height > kit.rule("Mim_g") + 1e-9:
        raise ParameterError("cmim: w*l=%g um2 is above %g um2" % (width * height,
                                                                  kit.rule("Mim_g")))


def check(kind, params):
    if kind in MOS_MODELS:
        check_mos(kind, params)
    elif kind in TAP_MODELS:
        check_tap(kind, params)
    elif kind == "rppd":
        check_rppd(params)
    elif kind == "cmim":
        check_cmim(params)
    else:
        raise ParameterError("no checks known for PCell %r" % (kind,))


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

def pcell(layout, kind, params):
    """Variant cell of an SG13_dev PCell, after the parameter checks."""
    import klayout.db as db

    check(kind, params)
    strings = {key: str(value) for key, value in params.items()}
    cell = layout.create_cell(kind, kit.LIBRARY, strings)
    if cell is None:
        raise kit.KitError("PCell %s of %s not found; is KLAYOUT_PATH set to the "
                           "kit's klayout folder?" % (kind, kit.LIBRARY))
    if cell.bbox().empty():
        raise kit.KitError("PCell %s drew nothing for %r" % (kind, strings))
    return cell


def shapes(layout, cell, name):
    """Merged region of one kit layer inside a placed cell."""
    import klayout.db as db

    layer, datatype = kit.layer(name)
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region
