# =============================================================================
# centroid_cases.py : synthetic gate layouts for the centroid check
# =============================================================================

import json

import klayout.db as db

# -----------------------------------------------------------------------------
# Finger geometry (nm, 1 nm database unit)
# -----------------------------------------------------------------------------

LENGTH      = 130
WIDTH       = 1000
ACTIV_HALF  = 700
CONT_SIZE   = 160
CONT_OFFSET = 400
PAD_Y       = 950
PITCH       = 2000
ROW         = 5000

PAIR_A = {"G": "INP", "D": "OUTN", "S": "TAIL"}
PAIR_B = {"G": "INN", "D": "OUTP", "S": "TAIL"}


def box(cell, layer, x, y, half_x, half_y):
    cell.shapes(cell.layout().layer(*layer)).insert(
        db.Box(x - half_x, y - half_y, x + half_x, y + half_y))


def contact(cell, x, y, net):
    half = CONT_SIZE // 2
    box(cell, (6, 0), x, y, half, half)
    box(cell, (8, 0), x, y, half + 50, half + 50)
    cell.shapes(cell.layout().layer(8, 25)).insert(db.Text(net, x, y))


def finger(cell, x, y, gate, left, right, kind="nmos"):
    # Gate centred on (x, y), poly pad above, contacts left and right
    box(cell, (1, 0), x, y, ACTIV_HALF, WIDTH // 2)
    cell.shapes(cell.layout().layer(5, 0)).insert(
        db.Box(x - LENGTH // 2, y - WIDTH // 2 - 180, x + LENGTH // 2, y + 800))
    box(cell, (5, 0), x, y + PAD_Y, 200, 150)
    contact(cell, x, y + PAD_Y, gate)
    contact(cell, x - CONT_OFFSET, y, left)
    contact(cell, x + CONT_OFFSET, y, right)
    if kind == "pmos":
        box(cell, (14, 0), x, y + 200, ACTIV_HALF + 200, WIDTH)
        box(cell, (31, 0), x, y + 200, ACTIV_HALF + 500, WIDTH + 300)


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def write_gds(path, name, fingers):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for args in fingers:
        finger(cell, *args)
    layout.write(str(path))
    return path


def write_groups(path, name, groups, matched):
    data = {
        "cell": name,
        "groups": [{"name": group, "type": kind, "terminals": terminals}
                   for group, kind, terminals in groups],
        "matched": matched,
    }
    path.write_text(json.dumps(data, indent=1))
    return path


def pair_groups(path, name, matched=None, extra=(), kind="nmos"):
    groups = [("pair.A", kind, PAIR_A), ("pair.B", kind, PAIR_B)]
    groups += list(extra)
    return write_groups(path, name, groups, matched or [["pair.A", "pair.B"]])


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

def shifted_pair(directory, dx=0, dy=0, swap_one=False, matched=None,
                 extra=()):
    """A on one row at y = 0, B above and below it, B moved by (dx, dy)."""
    a_left, a_right = ("TAIL", "OUTN")
    last = ("OUTN", "TAIL") if swap_one else (a_left, a_right)
    fingers = [
        (-PITCH, 0, "INP", a_left, a_right),
        (PITCH, 0, "INP", *last),
        (-PITCH + dx, ROW + dy, "INN", "TAIL", "OUTP"),
        (PITCH + dx, -ROW + dy, "INN", "TAIL", "OUTP"),
    ]
    gds = write_gds(directory / "pair.gds", "pair", fingers)
    return gds, pair_groups(directory / "pair.groups.json", "pair", matched,
                            extra)


def row(directory, order, kind="nmos", groups_kind=None):
    """One row of fingers in the given order of A and B, drains outward."""
    fingers = []
    for index, group in enumerate(order):
        gate, drain = ("INP", "OUTN") if group == "A" else ("INN", "OUTP")
        left, right = ("TAIL", drain) if index >= len(order) / 2 else (drain, "TAIL")
        fingers.append((index * PITCH, 0, gate, left, right, kind))
    name = f"pair_{kind[0]}_{order.lower()}"
    gds = write_gds(directory / f"{name}.gds", name, fingers)
    return gds, pair_groups(directory / f"{name}.groups.json", name,
                            kind=groups_kind or kind)
