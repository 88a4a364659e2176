# =============================================================================
# test_diffpair.py : DiffPair arguments and the built pair cells
# =============================================================================

import json

import pytest

from conftest import make_list
from gmcells import devices
from gmcells.diffpair import DiffPair
from gmcells.verify import check_centroids

NETS = {"A": {"d": "OUTN", "g": "INP", "s": "TAIL"},
        "B": {"d": "OUTP", "g": "INN", "s": "TAIL"}}
CELLS = ("pair_n_abba", "pair_n_cross", "pair_n_short", "pair_p_abba")


@pytest.mark.parametrize("arguments, message", [
    (dict(kind="nmos", rows=["ABBA"], fingers=3), "even"),
    (dict(kind="nmos", rows=["ABCA"]), "letters"),
    (dict(kind="nmos", rows=["ABBA", "BAAB", "ABBA"]), "rows"),
    (dict(kind="nmos", rows=["ABBA", "BA"]), "rows"),
    (dict(kind="nmos", rows=[]), "rows"),
    (dict(kind="npn", rows=["ABBA"]), "nmos or pmos"),
])
def test_bad_arguments_are_refused(arguments, message):
    with pytest.raises(devices.ParameterError, match=message):
        DiffPair("pair", w=1.0, l=0.5, nets=NETS, bulk="VSS", **arguments)


def test_nets_must_name_every_terminal():
    nets = {"A": {"d": "OUTN", "g": "INP"}, "B": NETS["B"]}
    with pytest.raises(devices.ParameterError, match="nets"):
        DiffPair("pair", "nmos", 1.0, 0.5, ["ABBA"], nets, "VSS")


@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_declares_both_devices(built, cell):
    groups = json.loads(built("json", cell).read_text())
    assert groups["cell"] == cell
    assert [group["terminals"]["G"] for group in groups["groups"]] == ["INP", "INN"]
    assert groups["matched"] == [["%s.A" % cell, "%s.B" % cell]]


def test_every_pair_has_matched_groups():
    assert set(CELLS) <= set(make_list("print-matched"))


@pytest.mark.parametrize("cell, gates", [("pair_n_abba", 4), ("pair_n_cross", 8),
                                         ("pair_n_short", 16), ("pair_p_abba", 4)])
def test_built_cell_passes_the_centroid_check(built, cell, gates):
    # each device has two units of two gates a row, or of four in pair_n_short
    result = check_centroids(str(built("gds", cell)), str(built("json", cell)))
    assert result.code == 0, result.lines
    assert result.counts == {cell + ".A": gates, cell + ".B": gates}


@pytest.mark.parametrize("cell, dummies, units", [("pair_n_abba", 2, 4),
                                                  ("pair_n_cross", 4, 8),
                                                  ("pair_n_short", 2, 8),
                                                  ("pair_p_abba", 2, 4)])
def test_views_hold_every_unit_dummy_and_one_ring(built, cell, dummies, units):
    for kind in ("cdl", "spice"):
        lines = built(kind, cell).read_text().splitlines()
        mos = [line for line in lines if "sg13_lv_" in line]
        bulk = "VSS" if "_n_" in cell else "VDD"
        assert len(mos) == units + dummies
        assert sum(line.split()[1:4] == [bulk] * 3 for line in mos) == dummies
        taps = [line for line in lines if line.split()[0] in ("RT1", "XT1")]
        assert len(taps) == 1 and taps[0].split()[1] == bulk
        assert len([line for line in lines if "tap1" in line]) == 1
