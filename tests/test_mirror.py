# =============================================================================
# test_mirror.py : Mirror arguments, row patterns and the built mirror cells
# =============================================================================

import json
import os
import subprocess

import pytest

from conftest import ROOT, make_list
from gmcells import devices
from gmcells.mirror import Mirror, interleave
from gmcells.verify import check_centroids

NETS = {"R": {"d": "IN", "g": "IN", "s": "VSS"},
        "A": {"d": "OUT", "g": "IN", "s": "VSS"}}
TRIM = {"R": 2, "A": 2, "B": 4, "C": 8, "E": 16}

# units of each leg by drain and gate, and the groups matched to the reference
CELLS = {
    "mirror_n_1to4":   ("VSS", {("IN", "IN"): 1, ("OUT", "IN"): 4}, "RA"),
    "mirror_p_1to4":   ("VDD", {("IN", "IN"): 1, ("OUT", "IN"): 4}, "RA"),
    "mirror_p_trim":   ("VDD", {("IN", "IN"): 2, ("OUT1", "IN"): 2, ("OUT2", "IN"): 4,
                                ("OUT4", "IN"): 8, ("OUT8", "IN"): 16}, "RABCE"),
    "mirror_n_switch": ("VSS", {("IN", "IN"): 1, ("OUT", "IN"): 2, ("IN", "PD"): 1}, "RA"),
}
PORTS = {"mirror_n_1to4": "IN OUT VSS", "mirror_p_1to4": "IN OUT VDD",
         "mirror_p_trim": "IN OUT1 OUT2 OUT4 OUT8 VDD", "mirror_n_switch": "IN OUT PD VSS"}
FINGERS = {"mirror_n_switch": 4}


def legs(**changes):
    nets = {letter: dict(leg) for letter, leg in NETS.items()}
    nets.update(changes)
    return nets


def mirror(**changes):
    arguments = dict(name="mirror", kind="nmos", w=1.0, l=0.5, row="AARAA", nets=NETS,
                     bulk="VSS")
    arguments.update(changes)
    return Mirror(**arguments)


# -----------------------------------------------------------------------------
# Arguments
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("changes, message", [
    (dict(kind="npn"), "nmos or pmos"),
    (dict(fingers=3), "even"),
    (dict(fingers=0), "even"),
    (dict(source_tracks=0), "source_tracks"),
    (dict(row=""), "one or more letters"),
    (dict(row="AAXAA"), "does not name"),
    (dict(row="AAAA"), "R has no unit"),
    (dict(reference="Q"), "no reference"),
    (dict(nets=legs(A={"d": "OUT", "g": "IN"})), "d, g and s"),
    (dict(nets=legs(R={"d": "IN", "g": "BIAS", "s": "VSS"})), "diode"),
    (dict(nets=legs(A={"d": "OUT", "g": "IN", "s": "TAIL"})), "source TAIL"),
    (dict(nets=legs(A={"d": "VSS", "g": "IN", "s": "VSS"})), "drain on the source"),
    (dict(nets=legs(B={"d": "OUT", "g": "IN", "s": "VSS"}), row="ABRBA"), "drains of their own"),
    (dict(nets=legs(B={"d": "X", "g": "EN1", "s": "VSS"}, C={"d": "Y", "g": "EN2", "s": "VSS"}),
          row="BARAC"), "at most one"),
    (dict(nets={"R": NETS["R"], "S": {"d": "X", "g": "EN", "s": "VSS"}}, row="RS"),
     "no leg mirrors"),
])
def test_bad_arguments_are_refused(changes, message):
    with pytest.raises(devices.ParameterError, match=message):
        mirror(**changes)


def test_switch_may_share_a_drain():
    switch = mirror(nets=legs(S={"d": "IN", "g": "PD", "s": "VSS"}), row="ARAS")
    assert switch.own == "S"
    assert switch.ratio() == [1, 2, 1]


# -----------------------------------------------------------------------------
# Row patterns
# -----------------------------------------------------------------------------

def centres(row):
    return {letter: sum(index for index, unit in enumerate(row) if unit == letter)
            / row.count(letter) for letter in set(row)}


@pytest.mark.parametrize("counts, row", [
    ({"R": 1, "A": 4}, "AARAA"),
    ({"R": 2, "A": 8}, "AAAARRAAAA"),
    ({"R": 1, "A": 2, "S": 2}, "ASRSA"),
    (TRIM, "ECEBECEAECEBECERRECEBECEAECEBECE"),
])
def test_interleave_mirrors_every_leg_about_the_centre(counts, row):
    assert interleave(counts) == row
    assert {letter: row.count(letter) for letter in counts} == counts
    middle = (len(row) - 1) / 2
    assert centres(row) == {letter: middle for letter in counts}


def test_interleave_ignores_the_order_of_counts():
    assert interleave(dict(reversed(list(TRIM.items())))) == interleave(TRIM)
    assert interleave({"R": 1, "B": 2, "A": 2}) == interleave({"R": 1, "A": 2, "B": 2})


@pytest.mark.parametrize("counts, message", [
    ({"R": 1, "A": 1}, "odd counts"),
    ({"R": 2, "A": 0}, "whole number"),
    ({"R": 2, "A": 2.0}, "whole number"),
    ({"A": 4}, "no reference"),
    ({"R": 1, "AB": 4}, "one letter"),
])
def test_interleave_refuses(counts, message):
    with pytest.raises(devices.ParameterError, match=message):
        interleave(counts)


# -----------------------------------------------------------------------------
# Built cells
# -----------------------------------------------------------------------------

def test_every_mirror_is_built_and_matched():
    assert set(CELLS) <= set(make_list("print-cells"))
    assert set(CELLS) <= set(make_list("print-matched"))


@pytest.mark.parametrize("cell", CELLS)
def test_views_hold_every_unit_dummy_and_one_ring(built, cell):
    bulk, units, _ = CELLS[cell]
    for kind in ("cdl", "spice"):
        lines = built(kind, cell).read_text().splitlines()
        assert [line for line in lines if line.startswith(".subckt")] == [
            ".subckt %s %s" % (cell, PORTS[cell])]
        mos = [line.split() for line in lines if "sg13_lv_" in line]
        dummies = [fields for fields in mos if fields[1:4] == [bulk] * 3]
        assert len(dummies) == 2 and mos[0] in dummies and mos[-1] in dummies
        found = {}
        for fields in mos:
            if fields not in dummies:
                key = (fields[1], fields[2])
                found[key] = found.get(key, 0) + 1
        assert found == units
        taps = [line for line in lines if "tap1" in line]
        assert len(taps) == 1 and taps[0].split()[1] == bulk


@pytest.mark.parametrize("cell", CELLS)
def test_json_declares_the_legs_and_one_ring(built, cell):
    data = json.loads(built("json", cell).read_text())
    _, _, matched = CELLS[cell]
    assert data["matched"] == [["%s.%s" % (cell, letter) for letter in matched]]
    reference = data["groups"][0]
    assert reference["name"] == cell + ".R"
    assert reference["terminals"]["G"] == reference["terminals"]["D"] == "IN"
    assert [ring["name"] for ring in data["rings"]] == [cell + ".ring"]


@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_passes_the_centroid_check(built, cell):
    result = check_centroids(str(built("gds", cell)), str(built("json", cell)))
    assert result.code == 0, result.lines
    _, units, _ = CELLS[cell]
    gates = FINGERS.get(cell, 2)
    counts = sorted(count * gates for count in units.values())
    assert sorted(result.counts.values()) == counts


def test_reference_off_the_centre_fails_the_centroid_check(tmp_path):
    # the same 1:4 mirror with its reference at one end of the row
    script = tmp_path / "mirror_off.py"
    script.write_text(
        "from gmcells.build import write_cell\n"
        "from gmcells.mirror import Mirror\n"
        "nets = %r\n"
        "write_cell(Mirror('mirror_off', 'nmos', w=0.8, l=0.5, row='RAAAA', nets=nets,"
        " bulk='VSS'), out)\n" % NETS)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    environment = dict(os.environ, KLAYOUT_PATH=kit, KLAYOUT_PYTHONPATH=str(ROOT),
                       TMPDIR=str(tmp_path))
    subprocess.run(["klayout", "-zz", "-rd", "out=%s" % tmp_path, "-r", str(script)],
                   env=environment, check=True, capture_output=True)
    result = check_centroids(str(tmp_path / "gds" / "mirror_off.gds"),
                             str(tmp_path / "json" / "mirror_off.json"))
    assert result.code == 1
    assert result.lines[0].startswith("centroid mismatch: mirror_off.R vs mirror_off.A: dx = ")
