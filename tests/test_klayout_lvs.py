# =============================================================================
# test_klayout_lvs.py : kit's KLayout LVS deck against every CDL view
# =============================================================================

import concurrent.futures
import json
import subprocess
import sys

import pytest

from cases import lvs_cases as cases
from conftest import ROOT as REPO, make_list
from gmcells import klayout_lvs


CELLS = make_list("print-cells")


def views(cell):
    return REPO / "build" / "gds" / (cell + ".gds"), REPO / "build" / "cdl" / (cell + ".cdl")


def cli(*args):
    done = subprocess.run([sys.executable, "-m", "gmcells.klayout_lvs", *map(str, args)],
                          cwd=REPO, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


# -----------------------------------------------------------------------------
# Test cells
# -----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def cell_runs(tmp_path_factory):
    # The deck takes about 6 s a cell, so all cells are started together
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        runs = {cell: pool.submit(cli, *views(cell), tmp_path_factory.mktemp(cell))
                for cell in CELLS}
    return {cell: run.result() for cell, run in runs.items()}


def test_cells_listed():
    assert CELLS


@pytest.mark.parametrize("cell", CELLS)
def test_cell_matches(cell_runs, cell):
    code, output = cell_runs[cell]
    assert code == 0, output
    assert output == "klayout lvs match: %s\n" % cell


# -----------------------------------------------------------------------------
# Broken views
# -----------------------------------------------------------------------------

def test_width_change_fails(tmp_path):
    cell = CELLS[0]
    gds, cdl = views(cell)
    wide = cases.widened_cdl(cdl, tmp_path)
    assert klayout_lvs.run(gds, wide, tmp_path / "run", cell) == (
        False, "klayout lvs fail: %s: netlists don't match" % cell)


@pytest.mark.parametrize("cell", ["pair_n_abba", "mirror_n_1to4", "res_series2", "cap_2x2"])
def test_one_dummy_left_out_fails(tmp_path, cell):
    # the deck keeps shorted dummies and counts them, where signoff's LVS drops them
    gds, cdl = views(cell)
    short = cases.without_dummy(cdl, tmp_path)
    assert klayout_lvs.run(gds, short, tmp_path / "run", cell) == (
        False, "klayout lvs fail: %s: netlists don't match" % cell)


def test_ring_written_as_four_bars_fails(tmp_path):
    # the deck adds up the bars' perimeters, which exceed the ring's own
    cell = "ring_p_large"
    gds, cdl = views(cell)
    ring = json.loads((REPO / "build" / "json" / (cell + ".json")).read_text())["rings"][0]
    bars = cases.four_bar_cdl(cdl, ring, tmp_path)
    assert klayout_lvs.run(gds, bars, tmp_path / "run", cell) == (
        False, "klayout lvs fail: %s: netlists don't match" % cell)


@pytest.mark.parametrize("cdl", ["", " ", None])
def test_empty_argument_fails(tmp_path, cdl):
    gds, _ = views(CELLS[0])
    ok, message = klayout_lvs.run(gds, cdl, tmp_path / "run")
    assert not ok
    assert message.endswith(": no cdl given")
    assert not (tmp_path / "run").exists()


def test_empty_argument_cli(tmp_path):
    gds, _ = views(CELLS[0])
    code, output = cli(gds, "", tmp_path / "run")
    assert (code, output) == (1, "klayout lvs fail: %s: no cdl given\n" % CELLS[0])


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file_fails(tmp_path, text):
    gds, _ = views(CELLS[0])
    empty = cases.empty_cdl(tmp_path, text)
    ok, message = klayout_lvs.run(gds, empty, tmp_path / "run")
    assert not ok
    assert ": empty cdl " in message


def test_missing_cdl_fails(tmp_path):
    gds, _ = views(CELLS[0])
    ok, message = klayout_lvs.run(gds, tmp_path / "none.cdl", tmp_path / "run")
    assert not ok
    assert ": missing cdl " in message


def test_missing_gds_fails(tmp_path):
    _, cdl = views(CELLS[0])
    code, output = cli(tmp_path / "none.gds", cdl, tmp_path / "run")
    assert code == 1
    assert output.startswith("klayout lvs fail: none: missing gds ")


# -----------------------------------------------------------------------------
# Verdict in the log
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("verdicts, net_only, reason", [
    (["match"],             False, None),
    ([],                    False, "no verdict in log"),
    (["mismatch"],          False, "netlists don't match"),
    (["match", "mismatch"], False, "both verdicts in log"),
    (["match", "match"],    False, "2 verdicts in log"),
    (["match"],             True,  "extraction only"),
])
def test_verdict(tmp_path, verdicts, net_only, reason):
    _, cdl = views(CELLS[0])
    log = cases.deck_log(tmp_path, cdl, verdicts, net_only)
    assert klayout_lvs.verdict(log, cdl) == reason


def test_verdict_other_netlist(tmp_path):
    _, cdl = views(CELLS[0])
    log = cases.deck_log(tmp_path, cdl, ["match"])
    assert klayout_lvs.verdict(log, tmp_path / "other.cdl") == "log names another netlist"
    assert klayout_lvs.verdict(tmp_path / "none.log", cdl) == "no log"


def test_extraction_only_run_fails(tmp_path):
    # The deck exits 0 here and only extracts, so its own log must be refused
    gds, cdl = views(CELLS[0])
    subprocess.run([sys.executable, klayout_lvs.deck(), "--layout=%s" % gds,
                    "--netlist=", "--run_dir=%s" % tmp_path, "--run_mode=deep"],
                   capture_output=True)
    log = klayout_lvs.layout_log(str(gds), str(tmp_path))
    assert klayout_lvs.verdict(log, cdl) == "extraction only"
