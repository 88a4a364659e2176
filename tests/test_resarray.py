# =============================================================================
# test_resarray.py : ResistorArray arguments, plan and the built array cells
# =============================================================================

import json

import pytest

from conftest import make_list
from gmcells import devices
from gmcells.resarray import ResistorArray
from gmcells.verify import check_centroids

NETS = {"A": ("RA1", "RA2"), "B": ("RB1", "RB2")}
CELLS = {"res_series2":   ("ABBA", "series"),
         "res_series4":   ("ABBAABBA", "series"),
         "res_parallel2": ("ABBA", "parallel")}


def array(**changes):
    arguments = dict(name="res", w=2.0, l=4.0, pattern="ABBA", nets=NETS, bulk="VSS")
    arguments.update(changes)
    return ResistorArray(**arguments)


# -----------------------------------------------------------------------------
# Arguments
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("changes, message", [
    (dict(connection="ladder"), "series or parallel"),
    (dict(pattern="ABCA"), "without nets"),
    (dict(pattern=""), "without nets"),
    (dict(pattern="AAAA"), "leaves out"),
    (dict(nets={"A": ("RA1",), "B": ("RB1", "RB2")}), "two port nets"),
    (dict(nets={"A": ("RA1", "RA2"), "B": ("RA2", "RB2")}), "must all differ"),
    (dict(bulk="RB2"), "must all differ"),
    (dict(dummies=0), "at least 1"),
    (dict(dummies=1.5), "at least 1"),
    (dict(w=0.49), "w=0.49u is below"),
    (dict(l=0.4), "l=0.4u is below"),
    (dict(l=4.0005), "1 nm step"),
])
def test_bad_arguments_are_refused(changes, message):
    with pytest.raises(devices.ParameterError, match=message):
        array(**changes)


def test_units_are_straight():
    assert array().params["b"] == "0"


# -----------------------------------------------------------------------------
# Plan
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("pattern", ["ABBA", "ABBAABBA", "AABBBBAA", "BAAB"])
@pytest.mark.parametrize("connection", ["series", "parallel"])
def test_every_resistor_has_the_same_wiring(pattern, connection):
    totals = array(pattern=pattern, connection=connection).wiring()
    assert totals["A"] == totals["B"]
    assert totals["A"]["taps"] == 2 * pattern.count("A")


def test_single_resistor_array():
    single = array(pattern="A" * 12, nets={"A": ("P", "N")})
    assert single.wiring()["A"] == {"taps": 24, "rows": 0, "slots": 13.0}
    assert [track.row for track in single.tracks] == [0] * 13


def test_series_chain_by_hand():
    plan = array(pattern="ABBAABBA")
    # A holds slots 1, 4, 5 and 8 between the dummies at 0 and 9
    assert [plan.ends[slot] for slot in (1, 4, 5, 8)] == [
        ("RA1", "A_1"), ("A_2", "A_1"), ("A_2", "A_3"), ("RA2", "A_3")]
    tracks = {track.net: track for track in plan.tracks}
    assert (tracks["RA1"].start, tracks["RA1"].end, tracks["RA1"].label) == (0, 1, 0)
    assert (tracks["RB1"].start, tracks["RB1"].end, tracks["RB1"].label) == (0, 2, 0)
    assert (tracks["B_2"].side, tracks["B_2"].taps) == ("bottom", [3, 6])
    assert (tracks["A_2"].row, tracks["B_2"].row) == (0, 1)
    assert (tracks["A_1"].row, tracks["B_1"].row) == (1, 0)


@pytest.mark.parametrize("cell", CELLS)
def test_resistors_share_a_centroid(cell):
    plan = array(pattern=CELLS[cell][0], connection=CELLS[cell][1])
    slots = {letter: [slot for slot, item in enumerate(plan.row) if item == letter]
             for letter in "AB"}
    assert sum(slots["A"]) / len(slots["A"]) == sum(slots["B"]) / len(slots["B"])
    assert plan.row[0] == plan.row[-1] == "D"


def test_parallel_ports_sit_in_the_middle():
    plan = array(connection="parallel")
    for track in plan.tracks:
        assert (track.start, track.end, track.label) == (1, 4, 2.5)
    assert plan.ends == {1: ("RA1", "RA2"), 2: ("RB1", "RB2"), 3: ("RB1", "RB2"),
                         4: ("RA1", "RA2")}


# -----------------------------------------------------------------------------
# Built cells
# -----------------------------------------------------------------------------

def test_every_array_is_built_and_matched():
    assert set(CELLS) <= set(make_list("print-cells"))
    assert set(CELLS) <= set(make_list("print-matched"))


@pytest.mark.parametrize("cell", CELLS)
def test_centroid_check_finds_every_unit(built, cell):
    # the dummies join no group, so each resistor holds its own units only
    pattern, _ = CELLS[cell]
    result = check_centroids(str(built("gds", cell)), str(built("json", cell)))
    assert result.code == 0, result.lines
    assert result.counts == {cell + ".A": pattern.count("A"), cell + ".B": pattern.count("B")}


@pytest.mark.parametrize("cell", CELLS)
def test_views_hold_every_unit_dummy_and_one_ring(built, cell):
    pattern, connection = CELLS[cell]
    for kind in ("cdl", "spice"):
        lines = built(kind, cell).read_text().splitlines()
        units = [line.split() for line in lines if line[0] in "RX" and "rppd" in line]
        assert len(units) == len(pattern) + 2
        assert sum(words[1:3] == ["VSS", "VSS"] for words in units) == 2
        assert units[0][1:3] == units[-1][1:3] == ["VSS", "VSS"]
        for letter, words in zip(pattern, units[1:-1]):
            assert all(net.startswith(("R" + letter, letter + "_")) for net in words[1:3])
            assert ("$SUB=sub!" if kind == "cdl" else "sub!") in words
            assert "w=2u" in words and "l=4u" in words and "b=0" in words
        taps = [line for line in lines if "tap1" in line]
        assert len(taps) == 1 and taps[0].split()[1] == "VSS"


@pytest.mark.parametrize("cell", CELLS)
def test_json_declares_both_resistors_and_the_ring(built, cell):
    data = json.loads(built("json", cell).read_text())
    assert data["groups"] == [
        {"name": cell + ".A", "type": "rppd", "terminals": {"A": "RA1", "B": "RA2"}},
        {"name": cell + ".B", "type": "rppd", "terminals": {"A": "RB1", "B": "RB2"}}]
    assert data["matched"] == [[cell + ".A", cell + ".B"]]
    assert [ring["name"] for ring in data["rings"]] == [cell + ".ring"]
