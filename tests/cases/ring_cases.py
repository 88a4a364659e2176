# =============================================================================
# ring_cases.py : synthetic tap rings and gates for the ring check
# =============================================================================

import json

import klayout.db as db

from gmcells import kit

# -----------------------------------------------------------------------------
# Geometry (um)
# -----------------------------------------------------------------------------

OUTER   = (0.0, 0.0, 10.2, 6.8)     # centre line sides of 9.78 and 6.38 um
WIDTH   = 0.42
CONTACT = 0.16
PITCH   = 0.34
GATE    = (4.0, 2.0, 4.5, 3.0)      # gate box inside the hole


def nm(value):
    return int(round(value * 1000))


def box(cell, name, x1, y1, x2, y2):
    layer = cell.layout().layer(*kit.layer(name))
    cell.shapes(layer).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))


def frame(cell, name, outer, width, grow=0.0, open_side=False):
    x1, y1, x2, y2 = outer
    x1, y1, x2, y2 = x1 - grow, y1 - grow, x2 + grow, y2 + grow
    u1, v1, u2, v2 = x1 + width + 2 * grow, y1 + width + 2 * grow, \
        x2 - width - 2 * grow, y2 - width - 2 * grow
    box(cell, name, x1, y1, x2, v1)
    box(cell, name, x1, v2, x2, y2)
    box(cell, name, x1, v1, u1, v2)
    if not open_side:
        box(cell, name, u2, v1, x2, v2)


def centre_points(outer, width, spacing):
    """Contact centres every `spacing` um along the centre line, from a corner."""
    half = width / 2
    x1, y1, x2, y2 = outer[0] + half, outer[1] + half, outer[2] - half, outer[3] - half
    points = []
    for (ax, ay), (bx, by) in (((x1, y1), (x2, y1)), ((x2, y1), (x2, y2)),
                               ((x2, y2), (x1, y2)), ((x1, y2), (x1, y1))):
        length = abs(bx - ax) + abs(by - ay)
        steps = int(length / spacing + 1e-9)
        for index in range(steps + 1):
            fraction = min(index * spacing / length, 1.0)
            points.append((ax + (bx - ax) * fraction, ay + (by - ay) * fraction))
    return points


def gate(cell, x1, y1, x2, y2, pmos=False):
    # poly over Activ, with the Activ beyond the poly on both sides
    box(cell, "Activ.drawing", x1 - 0.3, y1, x2 + 0.3, y2)
    box(cell, "GatPoly.drawing", x1, y1 - 0.2, x2, y2 + 0.2)
    if pmos:
        box(cell, "pSD.drawing", x1 - 0.5, y1 - 0.3, x2 + 0.5, y2 + 0.3)


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def ring(folder, name="ring", kind="ptap1", outer=OUTER, width=WIDTH, spacing=PITCH,
         points=None, open_side=False, gates=(GATE,), pmos_gates=(), well=None,
         extra_rings=(), declared=None):
    """Writes a GDS and a rings file; returns [gds, rings]."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    rings = [(kind, outer)] + list(extra_rings)
    for ring_kind, ring_outer in rings:
        frame(cell, "Activ.drawing", ring_outer, width, open_side=open_side)
        frame(cell, "Metal1.drawing", ring_outer, width, open_side=open_side)
        if ring_kind == "ptap1":
            frame(cell, "pSD.drawing", ring_outer, width, 0.03, open_side=open_side)
        contacts = points if points is not None else centre_points(ring_outer, width, spacing)
        for x, y in contacts:
            half = CONTACT / 2
            box(cell, "Cont.drawing", x - half, y - half, x + half, y + half)
    if well is None and kind == "ntap1":
        well = (outer[0] - 0.31, outer[1] - 0.31, outer[2] + 0.31, outer[3] + 0.31)
    if well:
        box(cell, "NWell.drawing", *well)
    for item in gates:
        gate(cell, *item)
    for item in pmos_gates:
        gate(cell, *item, pmos=True)

    gds = folder / ("%s.gds" % name)
    layout.write(str(gds))
    entries = declared if declared is not None else [
        {"name": "%s.%d" % (name, index), "type": ring_kind, "net": "VSS",
         "outer": list(ring_outer), "width": width}
        for index, (ring_kind, ring_outer) in enumerate(rings)]
    path = folder / ("%s.json" % name)
    path.write_text(json.dumps({"cell": name, "groups": [], "matched": [],
                                "rings": entries}))
    return [gds, path]


def gap_points(gap):
    """Contacts one pitch apart, with one gap of `gap` um on the bottom side."""
    half = WIDTH / 2
    points = centre_points(OUTER, WIDTH, PITCH)
    start = OUTER[0] + half + 3 * PITCH
    bottom = OUTER[1] + half
    kept = [point for point in points
            if not (point[1] == bottom and start < point[0] < start + gap + CONTACT)]
    kept.append((start + gap + CONTACT, bottom))
    return kept
