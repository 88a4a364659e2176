# =============================================================================
# centroid.py : gate centroid check of matched device groups
# =============================================================================

import dataclasses
import json
import os

import klayout.db as db

# -----------------------------------------------------------------------------
# Layers and limits
# -----------------------------------------------------------------------------

LAYERS = {
    "ACTIV":   "Activ.drawing",
    "GATPOLY": "GatPoly.drawing",
    "CONT":    "Cont.drawing",
    "METAL1":  "Metal1.drawing",
    "VIA1":    "Via1.drawing",
    "METAL2":  "Metal2.drawing",
    "VIA2":    "Via2.drawing",
    "METAL3":  "Metal3.drawing",
    "PSD":     "pSD.drawing",
}
LABEL_PURPOSES = ("text", "label")

TOLERANCE_NM = 5.0
TYPES        = ("nmos", "pmos")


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
        if group.get("type") not in TYPES:
            raise CheckError(f"group {name} has no type nmos or pmos")
        if not isinstance(terminals, dict) or not all(
                isinstance(terminals.get(pin), str) and terminals[pin]
                for pin in "GDS"):
            raise CheckError(f"group {name} lacks net names for G, D and S")
        groups[name] = (group["type"], terminals["G"],
                        frozenset((terminals["S"], terminals["D"])))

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

def extract_devices(layout, cell):
    from gmcells import kit

    try:
        spec = {key: kit.layer(name) for key, name in LAYERS.items()}
        labels = {spec[metal]: [kit.layer("%s.%s" % (LAYERS[metal].split(".")[0], purpose))
                                for purpose in LABEL_PURPOSES]
                  for metal in ("METAL1", "METAL2", "METAL3")}
    except kit.KitError as error:
        raise CheckError(str(error))
    ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, PSD = (
        spec[key] for key in LAYERS)
    index = {item: layout.layer(*item) for item in
             [ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, PSD]
             + [text for texts in labels.values() for text in texts]}

    def flat(spec):
        return db.Region(db.RecursiveShapeIterator(layout, cell, index[spec]))

    # Connectivity
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layer = {spec: l2n.make_layer(index[spec], f"{spec[0]}/{spec[1]}")
             for spec in (ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2,
                          METAL3)}
    sd = layer[ACTIV] - layer[GATPOLY]
    l2n.register(sd, "sd")
    stack = [(sd, layer[CONT]), (layer[GATPOLY], layer[CONT]),
             (layer[CONT], layer[METAL1]), (layer[METAL1], layer[VIA1]),
             (layer[VIA1], layer[METAL2]), (layer[METAL2], layer[VIA2]),
             (layer[VIA2], layer[METAL3])]
    for lower, upper in stack:
        l2n.connect(lower)
        l2n.connect(upper)
        l2n.connect(lower, upper)
    for metal, texts in labels.items():
        for text in texts:
            label = l2n.make_text_layer(index[text], f"{text[0]}/{text[1]}")
            l2n.connect(layer[metal], label)
    l2n.extract_netlist()

    def net_name(region, point):
        net = l2n.probe_net(region, point)
        return net.name if net is not None and net.name else None

    # Gates and their diffusion sides
    dbu = layout.dbu
    gate = flat(ACTIV) & flat(GATPOLY)
    diffusion = flat(ACTIV) - flat(GATPOLY)
    psd = flat(PSD)
    devices = []
    for kind, gates in (("nmos", gate - psd), ("pmos", gate & psd)):
        for polygon in gates.each_merged():
            single = db.Region(polygon)
            strips = (single.sized(2) - single) & diffusion
            sides = frozenset(net_name(sd, inside_point(strip, dbu))
                              for strip in strips.each_merged())
            gate_net = net_name(layer[GATPOLY], inside_point(polygon, dbu))
            devices.append((kind, gate_net, sides) + moments(polygon))
    return devices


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
    for name, (kind, gate_net, sides) in groups.items():
        members = [d for d in devices if d[:3] == (kind, gate_net, sides)]
        counts[name] = len(members)
        area = sum(member[3] for member in members)
        if area <= 0:
            lines.append(f"centroid no device: {name}")
            continue
        x = sum(member[4] for member in members) / (3 * area) * nm
        y = sum(member[5] for member in members) / (3 * area) * nm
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
