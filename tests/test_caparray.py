# =============================================================================
# test_caparray.py : CapacitorArray arguments and the built array cells
# =============================================================================

import json

import klayout.db as db
import pytest

from conftest import make_list
from gmcells import caparray, devices, kit
from gmcells.caparray import CapacitorArray
from gmcells.verify import check_centroids

NETS = {"A": "CA", "B": "CB"}
CELLS = {"cap_2x2": ["AB", "BA"], "cap_4x4": ["ABAB", "BABA", "ABAB", "BABA"]}


# -----------------------------------------------------------------------------
# Arguments
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    (dict(rows=[]), "rows"),
    (dict(rows=["AB", "A"]), "rows"),
    (dict(rows=["AC", "CA"]), "without a net"),
    (dict(rows=["AA", "AA"]), "B have no unit"),
    (dict(nets={"A": "CA", "B": "CB", "C": "CC"}), "A, or A and B"),
    (dict(nets={"A": "BOT", "B": "CB"}), "must differ"),
    (dict(ground="BOT"), "must differ"),
    (dict(rows=["AB", "AB"]), "A are not centred"),
    (dict(rows=["AAB", "BBA"]), "A are not centred"),
    (dict(size=2.39), "below 2.4 um"),
    (dict(size=5.001), "grid"),
    (dict(size=75.01), "above"),
])
def test_bad_arguments_are_refused(arguments, message):
    values = dict(name="cap", rows=["AB", "BA"], nets=NETS)
    values.update(arguments)
    with pytest.raises(devices.ParameterError, match=message):
        CapacitorArray(**values)


def test_smallest_unit_and_ratioed_or_single_arrays_are_taken():
    assert caparray.MIN_SIZE == pytest.approx(2.4)
    CapacitorArray("cap", ["AB", "BA"], NETS, size=2.4)
    ratioed = CapacitorArray("cap", ["ABA", "BBB", "ABA"], NETS)
    assert ratioed.matched == [["cap.A", "cap.B"]]
    single = CapacitorArray("cap", ["AA", "AA"], {"A": "C"})
    assert (single.ports, single.matched) == (["C", "BOT", "VSS"], [])


# -----------------------------------------------------------------------------
# Built cells
# -----------------------------------------------------------------------------

def read(built, cell):
    layout = db.Layout()
    layout.read(str(built("gds", cell)))
    return layout, layout.cell(cell)


def region(layout, cell, name):
    index = layout.find_layer(*kit.layer(name))
    return db.Region(cell.begin_shapes_rec(index)).merged()


@pytest.mark.parametrize("cell", CELLS)
def test_views_hold_every_unit_dummy_and_one_ring(built, cell):
    rows = CELLS[cell]
    core = len(rows) * len(rows[0])
    dummies = (len(rows) + 2) * (len(rows[0]) + 2) - core
    for kind in ("cdl", "spice"):
        lines = [line for line in built(kind, cell).read_text().splitlines()
                 if not line.startswith("*")]
        caps = [line.split() for line in lines if "cap_cmim" in line]
        assert all(words[3:] == ["cap_cmim", "w=5u", "l=5u", "m=1"] for words in caps)
        assert len(caps) == core + dummies
        pins = [tuple(words[1:3]) for words in caps]
        assert pins.count(("CA", "BOT")) == pins.count(("CB", "BOT")) == core // 2
        assert pins.count(("VSS", "VSS")) == dummies
        taps = [line.split() for line in lines if "tap1" in line]
        assert len(taps) == 1 and taps[0][0] in ("RT1", "XT1") and taps[0][1] == "VSS"

    declared = json.loads(built("json", cell).read_text())
    assert declared["groups"] == [
        {"name": cell + ".A", "type": "cmim", "terminals": {"T": "CA", "B": "BOT"}},
        {"name": cell + ".B", "type": "cmim", "terminals": {"T": "CB", "B": "BOT"}}]
    assert declared["matched"] == [[cell + ".A", cell + ".B"]]
    assert [ring["name"] for ring in declared["rings"]] == [cell + ".ring"]

    # every unit drawn, each with one TopVia1 off its MIM
    layout, top = read(built, cell)
    assert region(layout, top, "MIM.drawing").count() == core + dummies
    assert region(layout, top, "TopVia1.drawing").count() == core + dummies


def test_every_array_is_built_and_matched():
    assert set(CELLS) <= set(make_list("print-cells"))
    assert set(CELLS) <= set(make_list("print-matched"))


@pytest.mark.parametrize("cell", CELLS)
def test_centroid_check_finds_every_unit(built, cell):
    # the dummies have both plates on VSS, so they join neither group
    units = len(CELLS[cell]) * len(CELLS[cell][0]) // 2
    result = check_centroids(str(built("gds", cell)), str(built("json", cell)))
    assert result.code == 0, result.lines
    assert result.counts == {cell + ".A": units, cell + ".B": units}


@pytest.mark.parametrize("cell", CELLS)
def test_wiring_above_metal3_is_a_mirror_image(built, cell):
    # the pattern swaps A and B under the mirror, so their wiring is alike
    layout, top = read(built, cell)
    ring = json.loads(built("json", cell).read_text())["rings"][0]
    axis = round((ring["outer"][0] + ring["outer"][2]) / layout.dbu)
    mirror = db.Trans(db.Trans.M90, axis, 0)
    for name in ("Metal4.drawing", "Via4.drawing", "Metal5.drawing", "MIM.drawing",
                 "TopVia1.drawing", "TopMetal1.drawing"):
        shapes = region(layout, top, name)
        assert not shapes.is_empty()
        assert (shapes ^ shapes.transformed(mirror)).is_empty(), name
