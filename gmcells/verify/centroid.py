# =============================================================================
# centroid.py : centroid check of matched device groups
# =============================================================================

import dataclasses
import json
import os

import klayout.db as db

# -----------------------------------------------------------------------------
# Layers and limits
# -----------------------------------------------------------------------------

LAYERS = {
    "ACTIV":     "Activ.drawing",
    "GATPOLY":   "GatPoly.drawing",
    "CONT":      "Cont.drawing",
    "METAL1":    "Metal1.drawing",
    "VIA1":      "Via1.drawing",
    "METAL2":    "Metal2.drawing",
    "VIA2":      "Via2.drawing",
    "METAL3":    "Metal3.drawing",
    "VIA3":      "Via3.drawing",
    "METAL4":    "Metal4.drawing",
    "VIA4":      "Via4.drawing",
    "METAL5":    "Metal5.drawing",
    "TOPVIA1":   "TopVia1.drawing",
    "TOPMETAL1": "TopMetal1.drawing",
    "PSD":       "pSD.drawing",
    "POLYRES":   "PolyRes.drawing",
    "MIM":       "MIM.drawing",
    "VMIM":      "Vmim.drawing",
}
METALS = ("METAL1", "METAL2", "METAL3", "METAL4", "METAL5", "TOPMETAL1")
LABEL_PURPOSES = ("text", "label")

TOLERANCE_NM = 5.0

# terminals that name a group of each device type
TERMINALS = {
    "nmos": ("G", "D", "S"),
    "pmos": ("G", "D", "S"),
    "rppd": ("A", "B"),
    "cmim": ("T", "B"),
}
TYPES = tuple(TERMINALS)


class CheckError(Exception):
    pass


@dataclasses.dataclass
class Result:
    code: int
    lines: list
    cell: str = ""
    centroids: dict = dataclasses.field(default_factory=dict)
    counts: dict = dataclasses.field(default_factory=dict)


# -----------------------------------------------------------------------------
# Groups file
# -----------------------------------------------------------------------------

def read_json(path, what, keys):
    """The cell file's JSON object, which must hold keys of the given types."""
    if not os.path.isfile(path):
        raise CheckError(f"no {what} file {path}")
    try:
        with open(path, encoding="utf-8") as handle:
            data = json.load(handle)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise CheckError(f"cannot read {what} file {path}: {error}")

    if not isinstance(data, dict):
        raise CheckError(f"{path} does not hold a JSON object")
    for key, kind in keys:
        if not isinstance(data.get(key), kind):
            raise CheckError(f"{path} has no valid '{key}'")
    return data


def member_key(kind, nets):
    """What a device of the group shares with every other member."""
    if kind in ("nmos", "pmos"):
        return nets["G"], frozenset((nets["S"], nets["D"]))
    if kind == "rppd":
        return (frozenset((nets["A"], nets["B"])),)
    return nets["T"], nets["B"]


def read_groups(path):
    data = read_json(path, "groups", (("cell", str), ("groups", list), ("matched", list)))

    groups = {}
    for group in data["groups"]:
        name = group.get("name") if isinstance(group, dict) else None
        terminals = group.get("terminals") if isinstance(group, dict) else None
        if not isinstance(name, str) or not name:
            raise CheckError(f"{path} has a group without a name")
        if name in groups:
            raise CheckError(f"{path} declares group {name} twice")
        kind = group.get("type")
        if kind not in TYPES:
            raise CheckError(f"group {name} has no type {', '.join(TYPES[:-1])} "
                             f"or {TYPES[-1]}")
        pins = TERMINALS[kind]
        if not isinstance(terminals, dict) or not all(
                isinstance(terminals.get(pin), str) and terminals[pin]
                for pin in pins):
            raise CheckError(f"group {name} lacks net names for "
                             f"{', '.join(pins[:-1])} and {pins[-1]}")
        if kind in ("rppd", "cmim") and len({terminals[pin] for pin in pins}) == 1:
            raise CheckError(f"group {name} has one net on both ends")
        groups[name] = (kind,) + member_key(kind, terminals)

    # Groups with equal type and nets would collect the same devices and so
    # always share a centroid. Refuse them rather than pass them.
    seen = {}
    for name, key in groups.items():
        if key in seen:
            raise CheckError(f"groups {seen[key]} and {name} have the same "
                             f"type and nets")
        seen[key] = name

    if not data["matched"]:
        raise CheckError(f"{path} lists no matched sets")
    for names in data["matched"]:
        if not isinstance(names, list) or len(names) < 2:
            raise CheckError(f"{path} has a matched set of fewer than two "
                             f"groups")
        for name in names:
            if name not in groups:
                raise CheckError(f"matched group {name} is not declared")

    return data["cell"], groups, data["matched"]


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

def read_cell(gds_path, cell_name, groups_cell):
    if not os.path.isfile(gds_path):
        raise CheckError(f"no GDS file {gds_path}")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise CheckError(f"cannot read GDS file {gds_path}: {error}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"no cell {cell_name} in {gds_path}")
        return layout, cell

    if layout.cell(groups_cell) is not None:
        return layout, layout.cell(groups_cell)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{gds_path} has {len(tops)} top cells and none is "
                         f"{groups_cell}, give --cell")
    return layout, tops[0]


def inside_point(polygon, dbu):
    # The first trapezoid is convex, so the mean of its corners lies inside.
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return db.DPoint(x * dbu, y * dbu)


def moments(polygon):
    area = first_x = first_y = 0
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
    for index, points in enumerate(contours):
        a = mx = my = 0
        for p, q in zip(points, points[1:] + points[:1]):
            cross = p.x * q.y - q.x * p.y
            a += cross
            mx += (p.x + q.x) * cross
            my += (p.y + q.y) * cross
        sign = (1 if a > 0 else -1) * (1 if index == 0 else -1)
        area += sign * a
        first_x += sign * mx
        first_y += sign * my

    # Twice the area, and six times the first moments
    return area, first_x, first_y


# -----------------------------------------------------------------------------
# Device extraction
# -----------------------------------------------------------------------------

@dataclasses.dataclass
class Device:
    kind: str
    key: tuple          # member_key of the group it can belong to
    moments: tuple      # twice the area, six times the first moments (dbu)
    ends: tuple = ()    # rppd only: the nets at both ends, as (id, name)


def extract_devices(layout, cell):
    from gmcells import kit

    try:
        spec = {key: kit.layer(name) for key, name in LAYERS.items()}
        labels = {metal: [kit.layer("%s.%s" % (LAYERS[metal].split(".")[0], purpose))
                          for purpose in LABEL_PURPOSES]
                  for metal in METALS}
    except kit.KitError as error:
        raise CheckError(str(error))
    index = {key: layout.layer(*item) for key, item in spec.items()}
    text_index = {item: layout.layer(*item)
                  for texts in labels.values() for item in texts}

    def flat(key):
        return db.Region(db.RecursiveShapeIterator(layout, cell, index[key]))

    # Connectivity
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layer = {key: l2n.make_layer(index[key], key) for key in LAYERS
             if key not in ("PSD",)}
    sd = layer["ACTIV"] - layer["GATPOLY"]
    l2n.register(sd, "sd")

    # A via inside a MIM lands on the capacitor's top plate, not on Metal5
    topvia = layer["TOPVIA1"] - layer["MIM"]
    l2n.register(topvia, "topvia")
    stack = [(sd, layer["CONT"]), (layer["GATPOLY"], layer["CONT"]),
             (layer["CONT"], layer["METAL1"]), (layer["METAL1"], layer["VIA1"]),
             (layer["VIA1"], layer["METAL2"]), (layer["METAL2"], layer["VIA2"]),
             (layer["VIA2"], layer["METAL3"]), (layer["METAL3"], layer["VIA3"]),
             (layer["VIA3"], layer["METAL4"]), (layer["METAL4"], layer["VIA4"]),
             (layer["VIA4"], layer["METAL5"]), (layer["METAL5"], topvia),
             (topvia, layer["TOPMETAL1"])]
    for lower, upper in stack:
        l2n.connect(lower)
        l2n.connect(upper)
        l2n.connect(lower, upper)
    for metal, texts in labels.items():
        for text in texts:
            label = l2n.make_text_layer(text_index[text], f"{text[0]}/{text[1]}")
            l2n.connect(layer[metal], label)
    l2n.extract_netlist()
    dbu = layout.dbu

    def net_of(region, point):
        return l2n.probe_net(region, point)

    def net_name(region, point):
        net = net_of(region, point)
        return net.name if net is not None and net.name else None

    devices = []

    # MOS gates and their diffusion sides
    gate = flat("ACTIV") & flat("GATPOLY")
    diffusion = flat("ACTIV") - flat("GATPOLY")
    psd = flat("PSD")
    for kind, gates in (("nmos", gate - psd), ("pmos", gate & psd)):
        for polygon in gates.each_merged():
            single = db.Region(polygon)
            strips = (single.sized(2) - single) & diffusion
            sides = frozenset(net_name(sd, inside_point(strip, dbu))
                              for strip in strips.each_merged())
            gate_net = net_name(layer["GATPOLY"], inside_point(polygon, dbu))
            devices.append(Device(kind, (gate_net, sides), moments(polygon)))

    # rppd bodies and the poly heads at their ends
    poly = flat("GATPOLY")
    for polygon in flat("POLYRES").each_merged():
        single = db.Region(polygon)
        ends = set()
        for head in (single.sized(5) - single) & poly:
            net = net_of(layer["GATPOLY"], inside_point(head, dbu))
            if net is not None:
                ends.add((net.cluster_id, net.name or None))
        devices.append(Device("rppd", (), moments(polygon), tuple(sorted(ends))))

    # MIM plates: the top through its Vmim vias, the bottom on Metal5
    vias = flat("VMIM")
    for polygon in flat("MIM").each_merged():
        single = db.Region(polygon)
        top = None
        for via in (vias & single).each_merged():
            top = net_name(layer["TOPMETAL1"], inside_point(via, dbu))
            break
        bottom = net_name(layer["METAL5"], inside_point(polygon, dbu))
        devices.append(Device("cmim", (top, bottom), moments(polygon)))

    resistor_keys(devices)
    return devices


def resistor_keys(devices):
    """Keys rppd units by the labelled nets that their series-parallel network joins.

    Units meet through unlabelled nets inside one resistor, so units that share
    such a net are joined, and each resulting network is keyed by the labelled
    nets it touches. A unit whose ends are one net is left out of every group.
    """
    units = [device for device in devices if device.kind == "rppd"]
    parent = list(range(len(units)))

    def root(item):
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    inner = {}
    for number, unit in enumerate(units):
        if len(unit.ends) != 2:
            continue
        for net_id, name in unit.ends:
            if name is None:
                if net_id in inner:
                    parent[root(number)] = root(inner[net_id])
                else:
                    inner[net_id] = number

    labelled = {}
    for number, unit in enumerate(units):
        if len(unit.ends) == 2:
            names = {name for _, name in unit.ends if name is not None}
            labelled.setdefault(root(number), set()).update(names)
    for number, unit in enumerate(units):
        if len(unit.ends) == 2:
            unit.key = (frozenset(labelled[root(number)]),)


# -----------------------------------------------------------------------------
# Check
# -----------------------------------------------------------------------------

def format_nm(value):
    text = f"{value:.1f}"
    if text.endswith(".0"):
        text = text[:-2]
    return "0" if text == "-0" else text


def run(gds_path, groups_path, cell):
    groups_cell, groups, matched = read_groups(groups_path)
    layout, top = read_cell(gds_path, cell, groups_cell)
    devices = extract_devices(layout, top)
    nm = layout.dbu * 1000.0

    lines, centroids, counts = [], {}, {}
    for name, (kind, *key) in groups.items():
        members = [device for device in devices
                   if device.kind == kind and device.key == tuple(key)]
        counts[name] = len(members)
        area = sum(member.moments[0] for member in members)
        if area <= 0:
            lines.append(f"centroid no device: {name}")
            continue
        x = sum(member.moments[1] for member in members) / (3 * area) * nm
        y = sum(member.moments[2] for member in members) / (3 * area) * nm
        centroids[name] = (x, y)

    for names in matched:
        first = names[0]
        for other in names[1:]:
            if first not in centroids or other not in centroids:
                continue
            dx = centroids[other][0] - centroids[first][0]
            dy = centroids[other][1] - centroids[first][1]
            if max(abs(dx), abs(dy)) > TOLERANCE_NM + 1e-6:
                lines.append(f"centroid mismatch: {first} vs {other}: "
                             f"dx = {format_nm(dx)} nm, dy = {format_nm(dy)} nm")

    code = 1 if lines else 0
    if not lines:
        lines.append(f"centroid pass: {top.name}: {len(matched)} matched sets")
    return Result(code, lines, top.name, centroids, counts)


def check_centroids(gds_path, groups_path, cell=None):
    try:
        return run(gds_path, groups_path, cell)
    except CheckError as error:
        return Result(2, [f"centroid error: {error}"])
    except Exception as error:
        return Result(2, [f"centroid error: check failed: "
                          f"{type(error).__name__}: {error}"])
