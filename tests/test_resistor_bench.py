# =============================================================================
# test_resistor_bench.py : resistor ratio bench against hand values
# =============================================================================

import concurrent.futures
import re

import pytest

from conftest import ROOT, bench_deck, cell_views, make_list
from gmcells import netlist, spice

BENCH = ROOT / "cells" / "benches" / "resistors.sp"
CELLS = {"s2": "res_series2", "s4": "res_series4", "p2": "res_parallel2"}
UNITS = {"s2": 2.0, "s4": 4.0, "p2": 0.5}       # unit resistances in one resistor
PLANT = 6.0                                     # ohm, just past 0.5 % of res_series2


def outside(port, value):
    """An edit that moves a port outside and joins it to the array through a resistor."""
    def edit(body):
        lines = body.splitlines()
        index = [line.startswith(".subckt") for line in lines].index(True)
        words = lines[index].split()
        words[words.index(port)] = port + "_outside"
        lines[index] = " ".join(words)
        lines.insert(index + 1, "Rplant %s_outside %s %g" % (port, port, value))
        return "\n".join(lines) + "\n"
    return edit


def views(plant=None):
    if plant:
        plant = ("res_series2", outside(*plant))
    return cell_views(CELLS.values(), plant)


def run_bench(folder, plant=None, text=None):
    deck = bench_deck(BENCH, [".param vdd = 1.2", spice.models()],
                      views(plant) if text is None else text)
    output = spice.run(deck, str(folder))
    ohms = {}
    for line in output.splitlines():
        match = re.match(r"^(s2|s4|p2) RA RB ohm (\S+) (\S+)$", line.strip())
        if match:
            ohms[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    return spice.figures(output), ohms


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    cases = {"plain": None, "on A": ("RA1", PLANT), "on B": ("RB1", PLANT)}
    folder = tmp_path_factory.mktemp("bench")
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {name: pool.submit(run_bench, folder / name.replace(" ", "_"), plant)
                for name, plant in cases.items()}
    return {name: job.result() for name, job in jobs.items()}


def test_bench_prints_one_figure_for_every_array(runs):
    figures, ohms = runs["plain"]
    arrays = [cell for cell in make_list("print-cells") if cell.startswith("res_")]
    assert sorted(arrays) == sorted(CELLS.values())
    assert [name for name, _ in figures] == ["ratio_error_pct"] * len(arrays)
    assert sorted(ohms) == sorted(CELLS)

    # the schematic views have no wiring, so the two resistors are equal
    for _, value in figures:
        assert abs(value) < 1e-6


@pytest.mark.parametrize("key", CELLS)
def test_resistance_matches_the_kit_formula(runs, key):
    # model at tt and 27 C against the nominal value of the kit's symbol
    _, ohms = runs["plain"]
    unit = netlist.rppd_resistance(2.0, 4.0)
    assert ohms[key][0] == pytest.approx(UNITS[key] * unit, rel=0.01)
    assert ohms[key][1] == pytest.approx(UNITS[key] * unit, rel=0.01)


@pytest.mark.parametrize("case, sign", [("on A", 1), ("on B", -1)])
def test_planted_resistor_reads_back(runs, case, sign):
    _, plain = runs["plain"]
    figures, ohms = runs[case]
    first = [value for _, value in figures][0]
    ra, rb = plain["s2"]
    expected = 100 * ((ra + PLANT) / rb - 1) if sign > 0 else 100 * (ra / (rb + PLANT) - 1)
    assert first == pytest.approx(expected, abs=1e-5)
    assert sign * first > 0.5
    assert ohms["s2"][0 if sign > 0 else 1] == pytest.approx(ra + PLANT, abs=1e-3)

    # the other cells are untouched
    for _, value in figures[1:]:
        assert abs(value) < 1e-6


def test_missing_cell_fails(tmp_path):
    text = cell_views(["res_series2", "res_series4"])
    with pytest.raises(spice.SimulationError):
        run_bench(tmp_path, text=text)


def test_open_resistor_fails(tmp_path):
    # RA of res_series2 left open: no current, so no ratio
    text = views().replace("X2 RA1 A_1 ", "X2 RA1_open A_1 ", 1)
    assert text != views()
    with pytest.raises(spice.SimulationError):
        run_bench(tmp_path, text=text)


@pytest.mark.parametrize("line", ["ratio_error_pct = nan", "ratio_error_pct = 1.2.3",
                                  "ratio_error_pct = inf"])
def test_garbled_figure_fails(line):
    with pytest.raises(spice.SimulationError):
        spice.figures(line + "\n")
