# =============================================================================
# test_centroid.py : pytest cases of the gate centroid check
# =============================================================================

import json
import os
import pathlib
import subprocess
import sys

import pytest

from cases import centroid_cases as cases
from gmcells.verify import check_centroids

REPO = pathlib.Path(__file__).resolve().parent.parent


def cli(*args):
    done = subprocess.run([sys.executable, "-m", "gmcells.verify", *map(str, args)],
                          cwd=REPO, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


# -----------------------------------------------------------------------------
# Tolerance
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("dx, dy, code", [
    (5, 0, 0), (10, 0, 1), (-5, 0, 0), (-10, 0, 1),
    (0, 5, 0), (0, 10, 1), (0, -5, 0), (0, -10, 1),
])
def test_tolerance(tmp_path, dx, dy, code):
    result = check_centroids(*cases.shifted_pair(tmp_path, dx, dy))
    assert result.code == code, result.lines
    if code:
        assert result.lines == [f"centroid mismatch: pair.A vs pair.B: "
                                f"dx = {dx} nm, dy = {dy} nm"]
    else:
        assert result.lines == ["centroid pass: pair: 1 matched sets"]


@pytest.mark.parametrize("first, second", [("pair.A", "pair.B"),
                                           ("pair.B", "pair.A")])
def test_both_orders_fail(tmp_path, first, second):
    files = cases.shifted_pair(tmp_path, 0, 40, matched=[[first, second]])
    result = check_centroids(*files)
    assert result.code == 1
    assert result.lines[0].startswith(f"centroid mismatch: {first} vs {second}:")


# -----------------------------------------------------------------------------
# Membership
# -----------------------------------------------------------------------------

def test_no_device(tmp_path):
    # pair.C has the nets of pair.A but is declared pmos
    extra = [("pair.C", "pmos", cases.PAIR_A)]
    matched = [["pair.A", "pair.B"], ["pair.A", "pair.C"]]
    result = check_centroids(*cases.shifted_pair(tmp_path, matched=matched,
                                                 extra=extra))
    assert result.code == 1
    assert result.lines == ["centroid no device: pair.C"]


def test_swapped_source_drain(tmp_path):
    result = check_centroids(*cases.shifted_pair(tmp_path, swap_one=True))
    assert result.code == 0, result.lines
    assert result.counts == {"pair.A": 2, "pair.B": 2}


def test_device_type(tmp_path):
    result = check_centroids(*cases.row(tmp_path, "ABBA", kind="pmos"))
    assert result.code == 0, result.lines
    result = check_centroids(*cases.row(tmp_path, "ABBA", kind="pmos",
                                        groups_kind="nmos"))
    assert result.lines == ["centroid no device: pair.A",
                            "centroid no device: pair.B"]


# -----------------------------------------------------------------------------
# rppd units
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order, code", [("DABBAD", 0), ("DABABD", 1)])
def test_resistor_row(tmp_path, order, code):
    result = check_centroids(*cases.resistor_row(tmp_path, order))
    assert result.code == code, result.lines
    assert result.counts == {"res.A": 2, "res.B": 2}
    if code:
        # A at slots 1 and 3, B at 2 and 4, one pitch of 1.4 um apart
        assert result.lines == ["centroid mismatch: res.A vs res.B: dx = 1400 nm, dy = 0 nm"]


@pytest.mark.parametrize("shift, code", [((5, 0), 0), ((10, 0), 1), ((0, -5), 0),
                                         ((0, -10), 1)])
def test_resistor_tolerance(tmp_path, shift, code):
    result = check_centroids(*cases.resistor_row(tmp_path, "ABBA", shift_b=shift))
    assert result.code == code, result.lines


def test_resistors_in_series_are_one_group(tmp_path):
    result = check_centroids(*cases.resistor_row(tmp_path, "DAABBBBAAD", series=True))
    assert result.code == 0, result.lines
    assert result.counts == {"res.A": 4, "res.B": 4}


def test_series_resistors_out_of_centroid(tmp_path):
    # A pairs at slots 0, 1 and 4, 5; B at 2, 3 and 6, 7
    result = check_centroids(*cases.resistor_row(tmp_path, "AABBAABB", series=True))
    assert result.lines == ["centroid mismatch: res.A vs res.B: dx = 2800 nm, dy = 0 nm"]


def test_resistor_tapped_on_a_third_net_has_no_group(tmp_path):
    # the first A unit ends on RAX, so its network does not join RA1 and RA2 alone
    result = check_centroids(*cases.resistor_row(tmp_path, "ABBA", extra_net="RAX"))
    assert result.counts == {"res.A": 1, "res.B": 2}
    assert result.code == 1


def test_shorted_dummies_join_no_group(tmp_path):
    result = check_centroids(*cases.resistor_row(tmp_path, "DDABBADD"))
    assert result.code == 0, result.lines
    assert result.counts == {"res.A": 2, "res.B": 2}


# -----------------------------------------------------------------------------
# cap_cmim units
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("rows, line", [
    (["AB", "BA"], None),
    (["AA", "BB"], "centroid mismatch: caps.A vs caps.B: dx = 0 nm, dy = -8000 nm"),
    (["BB", "AA"], "centroid mismatch: caps.A vs caps.B: dx = 0 nm, dy = 8000 nm"),
    (["AB", "AB"], "centroid mismatch: caps.A vs caps.B: dx = 8000 nm, dy = 0 nm"),
])
def test_capacitor_grid(tmp_path, rows, line):
    result = check_centroids(*cases.capacitor_grid(tmp_path, rows))
    assert result.counts == {"caps.A": 2, "caps.B": 2}
    if line:
        assert (result.code, result.lines) == (1, [line])
    else:
        assert result.code == 0, result.lines


def test_capacitor_without_top_via_is_no_member(tmp_path):
    result = check_centroids(*cases.capacitor_grid(tmp_path, ["AB", "BA"],
                                                   missing_via=(0, 0)))
    assert result.counts == {"caps.A": 1, "caps.B": 2}
    assert result.code == 1


@pytest.mark.parametrize("kind, terminals, message", [
    ("rppd", {"A": "RA1"}, "lacks net names for A and B"),
    ("cmim", {"T": "CA", "D": "BOT"}, "lacks net names for T and B"),
    ("rppd", {"A": "RA1", "B": "RA1"}, "has one net on both ends"),
    ("npn", {"C": "C"}, "has no type nmos, pmos, rppd or cmim"),
])
def test_bad_passive_groups(tmp_path, kind, terminals, message):
    groups = [("res.A", kind, terminals), ("res.B", "rppd", {"A": "RB1", "B": "RB2"})]
    gds, path = cases.resistor_row(tmp_path, "ABBA", groups=groups)
    result = check_centroids(gds, path)
    assert result.code == 2
    assert message in result.lines[0]


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_abba_row_passes(tmp_path):
    code, output = cli("centroid", *cases.row(tmp_path, "ABBA"))
    assert (code, output) == (0, "centroid pass: pair_n_abba: 1 matched sets\n")


def test_baba_row_fails(tmp_path):
    code, output = cli("centroid", *cases.row(tmp_path, "BABA"))
    assert code == 1
    assert output == ("centroid mismatch: pair.A vs pair.B: "
                      "dx = -2000 nm, dy = 0 nm\n")


def broken_inputs(directory):
    gds, groups = cases.row(directory, "ABBA")
    garbled = directory / "garbled.gds"
    garbled.write_bytes(os.urandom(4096))
    bad_json = directory / "garbled.json"
    bad_json.write_text('{"cell": "pair_n_abba", "groups": [')
    undeclared = directory / "undeclared.json"
    data = json.loads(groups.read_text())
    data["matched"] = [["pair.A", "pair.X"]]
    undeclared.write_text(json.dumps(data))
    return {
        "missing gds":    [directory / "none.gds", groups],
        "garbled gds":    [garbled, groups],
        "missing cell":   [gds, groups, "--cell", "no_such_cell"],
        "garbled json":   [gds, bad_json],
        "missing json":   [gds, directory / "none.json"],
        "undeclared":     [gds, undeclared],
    }


@pytest.mark.parametrize("case", ["missing gds", "garbled gds", "missing cell",
                                  "garbled json", "missing json", "undeclared"])
def test_broken_input(tmp_path, case):
    code, output = cli("centroid", *broken_inputs(tmp_path)[case])
    assert code == 2
    assert output.startswith("centroid error: ")
