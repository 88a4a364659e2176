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
