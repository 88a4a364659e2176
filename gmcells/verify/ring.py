# =============================================================================
# ring.py : closure and enclosure check of tap rings
# =============================================================================

import dataclasses

import klayout.db as db

from .centroid import CheckError, Result, read_cell, read_json

LAYERS = {
    "activ":   "Activ.drawing",
    "psd":     "pSD.drawing",
    "nwell":   "NWell.drawing",
    "gatpoly": "GatPoly.drawing",
    "cont":    "Cont.drawing",
    "metal1":  "Metal1.drawing",
}
KINDS = ("ptap1", "ntap1")


@dataclasses.dataclass
class Ring:
    name: str
    kind: str
    outer: tuple        # x1, y1, x2, y2 in um
    width: float        # um

    def box(self, grow=0.0):
        x1, y1, x2, y2 = self.outer
        return db.DBox(x1 - grow, y1 - grow, x2 + grow, y2 + grow)


def contact_pitch():
    from gmcells import kit

    try:
        return round(kit.rule("Cnt_a") + kit.rule("Cnt_b"), 6)
    except kit.KitError as error:
        raise CheckError(str(error))


# -----------------------------------------------------------------------------
# Ring declarations
# -----------------------------------------------------------------------------

def read_rings(path):
    data = read_json(path, "rings", (("cell", str), ("rings", list)))

    rings = []
    for entry in data["rings"]:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) \
                or not entry["name"]:
            raise CheckError(f"{path} has a ring without a name")
        name = entry["name"]
        if any(ring.name == name for ring in rings):
            raise CheckError(f"{path} declares ring {name} twice")
        if entry.get("type") not in KINDS:
            raise CheckError(f"ring {name} has no type ptap1 or ntap1")
        outer, width = entry.get("outer"), entry.get("width")
        numbers = isinstance(outer, list) and len(outer) == 4 and all(
            isinstance(value, (int, float)) and not isinstance(value, bool)
            for value in outer + [width])
        if not numbers:
            raise CheckError(f"ring {name} lacks an outer box and a width")
        x1, y1, x2, y2 = outer
        if width <= 0 or 2 * width >= min(x2 - x1, y2 - y1):
            raise CheckError(f"ring {name} has no room for a hole")
        rings.append(Ring(name, entry["type"], tuple(outer), float(width)))
    return data["cell"], rings


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

def read_layers(layout, cell):
    from gmcells import kit

    regions = {}
    for key, name in LAYERS.items():
        try:
            layer, datatype = kit.layer(name)
        except kit.KitError as error:
            raise CheckError(str(error))
        index = layout.find_layer(layer, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(cell.begin_shapes_rec(index))
        region.merge()
        regions[key] = region
    return regions


def frame_of(ring, dbu):
    outer = ring.box().to_itype(dbu)
    inner = ring.box(-ring.width).to_itype(dbu)
    return db.Region(outer) - db.Region(inner)


def shape_count(region):
    polygons = list(region.merged().each())
    return len(polygons), sum(polygon.holes() for polygon in polygons)


def um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


# -----------------------------------------------------------------------------
# Contacts along the centre line
# -----------------------------------------------------------------------------

def centre_line(ring):
    x1, y1, x2, y2 = ring.outer
    half = ring.width / 2
    x1, y1, x2, y2 = x1 + half, y1 + half, x2 - half, y2 - half
    # four sides, walked anticlockwise from the lower left corner
    return [((x1, y1), (x2, y1)), ((x2, y1), (x2, y2)),
            ((x2, y2), (x1, y2)), ((x1, y2), (x1, y1))]


def covered(sides, boxes):
    """Intervals of the loop coordinate, in um, that contact boxes cover."""
    intervals = []
    offset = 0.0
    for (ax, ay), (bx, by) in sides:
        length = abs(bx - ax) + abs(by - ay)
        horizontal = ay == by
        for left, bottom, right, top in boxes:
            if horizontal:
                if not bottom <= ay <= top:
                    continue
                low, high = left, right
                start, end = (low - ax, high - ax) if bx > ax else (ax - high, ax - low)
            else:
                if not left <= ax <= right:
                    continue
                low, high = bottom, top
                start, end = (low - ay, high - ay) if by > ay else (ay - high, ay - low)
            start, end = max(start, 0.0), min(end, length)
            if end >= start:
                intervals.append((offset + start, offset + end))
        offset += length
    return intervals, offset


def largest_gap(sides, boxes):
    """Longest stretch of the centre line with no contact, and where it starts."""
    intervals, loop = covered(sides, boxes)
    if not intervals:
        return loop, sides[0][0]
    intervals.sort()
    merged = [list(intervals[0])]
    for start, end in intervals[1:]:
        if start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([start, end])

    gaps = [(merged[index + 1][0] - merged[index][1], merged[index][1])
            for index in range(len(merged) - 1)]
    gaps.append((loop - merged[-1][1] + merged[0][0], merged[-1][1]))
    size, where = max(gaps)
    return round(size, 6), point_at(sides, where % loop)


def point_at(sides, distance):
    for (ax, ay), (bx, by) in sides:
        length = abs(bx - ax) + abs(by - ay)
        if distance <= length:
            step = distance / length if length else 0.0
            return (ax + (bx - ax) * step, ay + (by - ay) * step)
        distance -= length
    return sides[0][0]


# -----------------------------------------------------------------------------
# Check
# -----------------------------------------------------------------------------

def check_ring(ring, regions, dbu, pitch, lines):
    """Appends the ring's faults to lines; returns its hole, or None if open."""
    frame = frame_of(ring, dbu)
    psd, nwell = regions["psd"], regions["nwell"]
    if ring.kind == "ptap1":
        tap = (regions["activ"] & psd) - nwell
        implant = ("pSD", psd & frame)
        if not (frame & nwell).is_empty():
            lines.append(f"ring well: {ring.name}: p+ ring overlaps NWell")
    else:
        tap = (regions["activ"] & nwell) - psd
        implant = ("pSD-free band", frame - psd)
        if not (frame - nwell).is_empty():
            lines.append(f"ring well: {ring.name}: n+ ring not covered by NWell")

    hole = None
    for layer, region in (("Activ", tap & frame), implant, ("Metal1", regions["metal1"] & frame)):
        polygons, holes = shape_count(region)
        if (polygons, holes) != (1, 1):
            lines.append(f"ring open: {ring.name}: {layer} is {polygons} polygons "
                         f"with {holes} holes")
        elif layer == "Activ":
            polygon = next((tap & frame).merged().each())
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))

    boxes = []
    for polygon in (regions["cont"] & frame).each_merged():
        box = polygon.bbox().to_dtype(dbu)
        boxes.append((box.left, box.bottom, box.right, box.top))
    gap, (x, y) = largest_gap(centre_line(ring), boxes)
    if gap > pitch + 1e-6:
        lines.append(f"ring contact gap: {ring.name}: {um(gap)} um from ({um(x)}, {um(y)}) "
                     f"is longer than the {um(pitch)} um contact pitch")
    return hole


def run(gds_path, rings_path, cell):
    rings_cell, rings = read_rings(rings_path)
    layout, top = read_cell(gds_path, cell, rings_cell)
    regions = read_layers(layout, top)
    dbu = layout.dbu
    pitch = contact_pitch()

    lines = []
    holes = {kind: db.Region() for kind in KINDS}
    for ring in rings:
        hole = check_ring(ring, regions, dbu, pitch, lines)
        if hole is not None:
            holes[ring.kind] += hole

    # the kit's deck extracts touching rings as one tap of another area and perimeter
    for index, first in enumerate(rings):
        for second in rings[index + 1:]:
            if not (frame_of(first, dbu).sized(1) & frame_of(second, dbu)).is_empty():
                lines.append(f"ring overlap: {first.name} and {second.name} "
                             f"touch or overlap")

    gates = regions["activ"] & regions["gatpoly"]
    classes = (("nmos", gates - regions["nwell"], "ptap1"),
               ("pmos", gates & regions["nwell"], "ntap1"))
    count = 0
    for kind, region, ring_kind in classes:
        for polygon in region.each_merged():
            count += 1
            if db.Region(polygon).inside(holes[ring_kind]).is_empty():
                centre = polygon.bbox().center().to_dtype(dbu)
                lines.append(f"ring unguarded: {kind} gate at ({um(centre.x)}, "
                             f"{um(centre.y)}) is in no {ring_kind} ring's hole")

    code = 1 if lines else 0
    if not lines:
        lines.append(f"ring pass: {top.name}: {len(rings)} rings, {count} gates guarded")
    return Result(code, lines, top.name)


def check_rings(gds_path, rings_path, cell=None):
    try:
        return run(gds_path, rings_path, cell)
    except CheckError as error:
        return Result(2, [f"ring error: {error}"])
    except Exception as error:
        return Result(2, [f"ring error: check failed: {type(error).__name__}: {error}"])
