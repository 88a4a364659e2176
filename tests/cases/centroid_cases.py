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


# -----------------------------------------------------------------------------
# rppd units (nm)
# -----------------------------------------------------------------------------

BODY_WIDTH  = 500
BODY_LENGTH = 2000
HEAD        = 430
UNIT_PITCH  = 1400


def head(cell, x, y, net=None):
    """Poly head of a unit whose end lies at y, with a contact and a pad."""
    box(cell, (5, 0), x, y, BODY_WIDTH // 2, HEAD // 2)
    box(cell, (6, 0), x, y, CONT_SIZE // 2, CONT_SIZE // 2)
    box(cell, (8, 0), x, y, 230, 150)
    if net:
        cell.shapes(cell.layout().layer(8, 25)).insert(db.Text(net, x, y))


def resistor_unit(cell, x, bottom=None, top=None, shift=(0, 0)):
    dx, dy = shift
    x += dx
    box(cell, (128, 0), x, BODY_LENGTH // 2 + dy, BODY_WIDTH // 2, BODY_LENGTH // 2)
    head(cell, x, -HEAD // 2 + dy, bottom)
    head(cell, x, BODY_LENGTH + HEAD // 2 + dy, top)


def link(cell, first, second, y):
    """Unlabelled Metal1 joining the heads of two units at one end."""
    cell.shapes(cell.layout().layer(8, 0)).insert(
        db.Box(first * UNIT_PITCH - 230, y - 150, second * UNIT_PITCH + 230, y + 150))


def resistor_row(directory, order, series=False, shift_b=(0, 0), extra_net=None,
                 groups=None, matched=None):
    """Units in the order given; in series, each resistor's units meet in pairs.

    With series=False every A unit runs from RA1 to RA2 and every B unit from
    RB1 to RB2. With series=True the units of each letter are joined in
    series two by two, at their top heads by a Metal1 link that carries no
    label, so the two units of a pair must be neighbours. extra_net takes the
    place of RA2 on the first A unit.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("res")
    top_y = BODY_LENGTH + HEAD // 2
    seen = {"A": [], "B": [], "D": []}
    for slot, letter in enumerate(order):
        seen[letter].append(slot)
        shift = shift_b if letter == "B" else (0, 0)
        if letter == "D":
            resistor_unit(cell, slot * UNIT_PITCH, "VSS", "VSS")
        elif series:
            first = len(seen[letter]) % 2 == 1
            bottom = "R%s%d" % (letter, 1 if first else 2)
            resistor_unit(cell, slot * UNIT_PITCH, bottom, None, shift)
            if not first:
                link(cell, seen[letter][-2], slot, top_y)
        else:
            top = extra_net if (letter == "A" and len(seen["A"]) == 1 and extra_net) \
                else "R%s2" % letter
            resistor_unit(cell, slot * UNIT_PITCH, "R%s1" % letter, top, shift)
    gds = directory / "res.gds"
    layout.write(str(gds))
    groups = groups or [("res.A", "rppd", {"A": "RA1", "B": "RA2"}),
                        ("res.B", "rppd", {"A": "RB1", "B": "RB2"})]
    return gds, write_groups(directory / "res.json", "res", groups,
                             matched or [["res.A", "res.B"]])


# -----------------------------------------------------------------------------
# cap_cmim units (nm)
# -----------------------------------------------------------------------------

MIM_SIZE  = 5000
MIM_PITCH = 8000


def capacitor_unit(cell, x, y, top, bottom, via=True):
    half = MIM_SIZE // 2
    box(cell, (67, 0), x, y, half + 600, half + 600)
    box(cell, (36, 0), x, y, half, half)
    if via:
        box(cell, (129, 0), x, y, 210, 210)
    box(cell, (126, 0), x, y, half - 400, half - 400)
    cell.shapes(cell.layout().layer(126, 25)).insert(db.Text(top, x, y))
    cell.shapes(cell.layout().layer(67, 25)).insert(db.Text(bottom, x + half + 300, y))


def capacitor_grid(directory, rows, missing_via=None):
    """Units on a grid, rows top first, letters A and B on top nets CA and CB."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("caps")
    for row_index, row_letters in enumerate(rows):
        for column, letter in enumerate(row_letters):
            place = (row_index, column)
            capacitor_unit(cell, column * MIM_PITCH, -row_index * MIM_PITCH,
                           "C" + letter, "BOT", via=place != missing_via)
    gds = directory / "caps.gds"
    layout.write(str(gds))
    groups = [("caps.A", "cmim", {"T": "CA", "B": "BOT"}),
              ("caps.B", "cmim", {"T": "CB", "B": "BOT"})]
    return gds, write_groups(directory / "caps.json", "caps", groups,
                             [["caps.A", "caps.B"]])
