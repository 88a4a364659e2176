# =============================================================================
# test_ring.py : ring check cases, GuardRing geometry and the built rings
# =============================================================================

import json
import os
import subprocess
import sys

import klayout.db as db
import pytest

from cases import ring_cases as cases
from conftest import ROOT, make_list
from gmcells import devices, guardring, netlist
from gmcells.verify import check_rings
from gmcells.verify import ring as ring_check


def cli(*args):
    done = subprocess.run([sys.executable, "-m", "gmcells.verify", "ring", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


CELLS = make_list("print-cells")


# -----------------------------------------------------------------------------
# Closed and open rings
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["ptap1", "ntap1"])
def test_closed_ring_passes(tmp_path, kind):
    gates, pmos = ((), (cases.GATE,)) if kind == "ntap1" else ((cases.GATE,), ())
    result = check_rings(*cases.ring(tmp_path, kind=kind, gates=gates, pmos_gates=pmos))
    assert (result.code, result.lines) == (0, ["ring pass: ring: 1 rings, 1 gates guarded"])


def test_ring_with_one_segment_removed_fails(tmp_path):
    result = check_rings(*cases.ring(tmp_path, open_side=True))
    assert result.code == 1
    assert result.lines[:3] == ["ring open: ring.0: Activ is 1 polygons with 0 holes",
                                "ring open: ring.0: pSD is 1 polygons with 0 holes",
                                "ring open: ring.0: Metal1 is 1 polygons with 0 holes"]
    assert result.lines[-1] == "ring unguarded: nmos gate at (4.25, 2.5) is in no ptap1 ring's hole"


def test_missing_ring_geometry_fails(tmp_path):
    declared = [{"name": "far", "type": "ptap1", "net": "VSS",
                 "outer": [20.0, 20.0, 30.0, 30.0], "width": 0.42}]
    result = check_rings(*cases.ring(tmp_path, declared=declared))
    assert result.code == 1
    assert "ring open: far: Activ is 0 polygons with 0 holes" in result.lines


# -----------------------------------------------------------------------------
# Contact gaps
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("gap, code", [(0.335, 0), (0.345, 1)])
def test_contact_gap_around_the_pitch(tmp_path, gap, code):
    result = check_rings(*cases.ring(tmp_path, points=cases.gap_points(gap)))
    assert result.code == code, result.lines
    if code:
        assert result.lines == ["ring contact gap: ring.0: 0.345 um from (1.31, 0.21) "
                                "is longer than the 0.34 um contact pitch"]


def test_ring_without_contacts_fails(tmp_path):
    result = check_rings(*cases.ring(tmp_path, points=[]))
    assert result.lines == ["ring contact gap: ring.0: 32.32 um from (0.21, 0.21) "
                            "is longer than the 0.34 um contact pitch"]


@pytest.mark.parametrize("boxes, where", [
    # gaps of 1, 2 and 3 um, then the same gaps in the other order
    ([(0, -1, 1, 1), (2, -1, 3, 1), (5, -1, 6, 1), (9, -1, 10, 1)], 6.0),
    ([(0, -1, 1, 1), (4, -1, 5, 1), (6, -1, 7, 1), (9, -1, 10, 1)], 1.0),
])
def test_largest_gap_is_taken_in_either_order(boxes, where):
    size, point = ring_check.largest_gap([((0, 0), (10, 0))], boxes)
    assert size == pytest.approx(3.0)
    assert point == pytest.approx((where, 0.0))


def test_gap_wraps_round_the_start_of_the_loop():
    sides = [((0, 0), (4, 0)), ((4, 0), (4, 4)), ((4, 4), (0, 4)), ((0, 4), (0, 0))]
    boxes = [(1.9, -0.1, 2.1, 0.1), (3.9, 1.9, 4.1, 2.1), (1.9, 3.9, 2.1, 4.1),
             (-0.1, 2.9, 0.1, 3.1)]
    # 2.9 um down the left side, then 1.9 um along the bottom
    size, point = ring_check.largest_gap(sides, boxes)
    assert size == pytest.approx(4.8)
    assert point == pytest.approx((0.0, 2.9))


# -----------------------------------------------------------------------------
# Gates inside the hole
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("gate, code", [
    ((0.425, 2.0, 0.925, 3.0), 0),      # 5 nm inside the hole's edge
    ((0.415, 2.0, 0.915, 3.0), 1),      # 5 nm over the ring's Activ
    ((-0.505, 2.0, -0.005, 3.0), 1),    # 5 nm outside the ring
])
def test_gate_at_the_hole_edge(tmp_path, gate, code):
    result = check_rings(*cases.ring(tmp_path, gates=(gate,)))
    assert result.code == code, result.lines
    if code:
        x = (gate[0] + gate[2]) / 2
        assert result.lines == ["ring unguarded: nmos gate at (%s, 2.5) is in no ptap1 "
                                "ring's hole" % ring_check.um(x)]


def test_pmos_gate_in_a_p_ring_is_unguarded(tmp_path):
    well = (3.0, 1.0, 5.5, 4.0)
    result = check_rings(*cases.ring(tmp_path, gates=(), pmos_gates=(cases.GATE,), well=well))
    assert result.lines == ["ring unguarded: pmos gate at (4.25, 2.5) is in no ntap1 "
                            "ring's hole"]


def test_p_ring_in_nwell_fails(tmp_path):
    well = (9.0, 1.0, 12.0, 4.0)
    result = check_rings(*cases.ring(tmp_path, well=well))
    assert result.code == 1
    assert result.lines[0] == "ring well: ring.0: p+ ring overlaps NWell"


def test_n_ring_outside_nwell_fails(tmp_path):
    well = (0.0, 0.0, 5.0, 6.8)
    result = check_rings(*cases.ring(tmp_path, kind="ntap1", gates=(),
                                     pmos_gates=(cases.GATE,), well=well))
    assert result.code == 1
    assert result.lines[0] == "ring well: ring.0: n+ ring not covered by NWell"


@pytest.mark.parametrize("left, code", [(9.9, 1), (10.2, 1), (10.201, 0)])
def test_touching_or_overlapping_rings_fail(tmp_path, left, code):
    other = ("ptap1", (left, 0.0, 16.0, 6.8))
    result = check_rings(*cases.ring(tmp_path, extra_rings=[other]))
    assert result.code == code, result.lines
    overlap = "ring overlap: ring.0 and ring.1 touch or overlap"
    assert (overlap in result.lines) == bool(code)


# -----------------------------------------------------------------------------
# Broken inputs
# -----------------------------------------------------------------------------

def broken_inputs(folder):
    gds, rings = cases.ring(folder)
    garbled = folder / "garbled.gds"
    garbled.write_bytes(os.urandom(4096))
    bad_json = folder / "garbled.json"
    bad_json.write_text('{"cell": "ring", "rings": [')
    no_rings = folder / "no_rings.json"
    no_rings.write_text(json.dumps({"cell": "ring", "groups": [], "matched": []}))
    no_hole = folder / "no_hole.json"
    data = json.loads(rings.read_text())
    data["rings"][0]["width"] = 4.0
    no_hole.write_text(json.dumps(data))
    return {
        "missing gds":  [folder / "none.gds", rings],
        "garbled gds":  [garbled, rings],
        "missing cell": [gds, rings, "--cell", "no_such_cell"],
        "garbled json": [gds, bad_json],
        "missing json": [gds, folder / "none.json"],
        "no rings key": [gds, no_rings],
        "no hole":      [gds, no_hole],
    }


@pytest.mark.parametrize("case", ["missing gds", "garbled gds", "missing cell",
                                  "garbled json", "missing json", "no rings key",
                                  "no hole"])
def test_broken_input(tmp_path, case):
    code, output = cli(*broken_inputs(tmp_path)[case])
    assert code == 2
    assert output.startswith("ring error: ")


def test_command_line_pass_and_fail(tmp_path):
    assert cli(*cases.ring(tmp_path)) == (0, "ring pass: ring: 1 rings, 1 gates guarded\n")
    code, output = cli(*cases.ring(tmp_path, open_side=True))
    assert code == 1
    assert output.startswith("ring open: ring.0: Activ is 1 polygons with 0 holes\n")


# -----------------------------------------------------------------------------
# GuardRing geometry
# -----------------------------------------------------------------------------

def test_ring_is_grown_to_whole_pitches():
    ring = guardring.GuardRing("r", "ptap1", (0.0, 0.0, 3.0, 3.0), "VSS")
    # 3 + 0.42 = 3.42 um of centre line needs 11 pitches, 3.74 um
    assert ring.inner == (-0.16, -0.16, 3.16, 3.16)
    assert ring.outer == pytest.approx((-0.58, -0.58, 3.58, 3.58))
    points = ring.contacts()
    assert len(points) == 44
    for corner in ((-0.37, -0.37), (3.37, -0.37), (3.37, 3.37), (-0.37, 3.37)):
        assert corner in points


def test_ring_area_and_perimeter_by_hand():
    ring = guardring.GuardRing("r", "ptap1", (0.0, 0.0, 3.0, 3.0), "VSS")
    # outer 4.16 um square, hole 3.32 um square
    assert ring.area() == pytest.approx(4.16 ** 2 - 3.32 ** 2)
    assert ring.perimeter() == pytest.approx(4 * 4.16 + 4 * 3.32)
    assert netlist.cdl_line(ring.device()) == "RT1 VSS sub! ptap1 A=6.2832p P=29.92u"


def test_ring_resistance_by_hand():
    ring = guardring.GuardRing("r", "ntap1", (0.0, 0.0, 3.0, 3.0), "VDD")
    # 0.98e-9 / 6.2832e-12 = 156.0 ohm in parallel with 0.98e-3 / 29.92e-6 = 32.75 ohm
    line = netlist.spice_line(ring.device())
    assert line.startswith("XT1 VDD well! ntap1 R=")
    assert float(line.split("R=")[1]) == pytest.approx(27.07, rel=1e-3)


@pytest.mark.parametrize("arguments, message", [
    (dict(kind="nokit_tap"), "ptap1 or ntap1"),
    (dict(inner=(1.0, 0.0, 1.0, 2.0)), "empty"),
    (dict(width=0.29), "at least"),
    (dict(width=0.425), "step"),
])
def test_bad_ring_arguments_are_refused(arguments, message):
    values = dict(name="r", kind="ptap1", inner=(0.0, 0.0, 3.0, 3.0), net="VSS")
    values.update(arguments)
    with pytest.raises(devices.ParameterError, match=message):
        guardring.GuardRing(**values)


# -----------------------------------------------------------------------------
# Built cells
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_passes_the_ring_check(built, cell):
    result = check_rings(str(built("gds", cell)), str(built("json", cell)))
    assert result.code == 0, result.lines
    assert result.lines[0].startswith("ring pass: %s: 1 rings, " % cell)


@pytest.mark.parametrize("cell", CELLS)
def test_tap_device_has_the_drawn_area_and_perimeter(built, cell):
    # second measurement: the ring's merged Activ in the written GDS
    layout = db.Layout()
    layout.read(str(built("gds", cell)))
    top = layout.cell(cell)
    ring = json.loads(built("json", cell).read_text())["rings"][0]
    regions = ring_check.read_layers(layout, top)
    frame = ring_check.frame_of(ring_check.Ring(ring["name"], ring["type"],
                                                tuple(ring["outer"]), ring["width"]),
                                layout.dbu)
    activ = (regions["activ"] & frame).merged()
    area = activ.area() * layout.dbu ** 2
    perimeter = activ.perimeter() * layout.dbu

    taps = [line for line in built("cdl", cell).read_text().splitlines()
            if line.startswith("RT")]
    assert len(taps) == 1
    fields = dict(item.split("=") for item in taps[0].split()[4:])
    assert float(fields["A"].rstrip("p")) == pytest.approx(area, abs=1e-6)
    assert float(fields["P"].rstrip("u")) == pytest.approx(perimeter, abs=1e-6)


def test_guarded_device_refuses_other_kinds():
    with pytest.raises(devices.ParameterError, match="nmos or pmos"):
        guardring.GuardedDevice("x", "npn", 1.0, 0.5, "VSS")
