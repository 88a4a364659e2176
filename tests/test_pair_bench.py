# =============================================================================
# test_pair_bench.py : pair capacitance bench against a second simulation
# =============================================================================

import re

import pytest

from conftest import ROOT, bench_deck, cell_views, inside
from gmcells import spice

BENCH = ROOT / "cells" / "benches" / "pair.sp"
CELLS = ("pair_n_abba", "pair_n_cross", "pair_n_short", "pair_p_abba")
RAMP = 1e10         # V/s, 10 mV in 1 ps


def views(plant=None):
    if plant:
        plant = ("pair_n_abba", inside("Cplant %s 0 %s" % plant))
    return cell_views(CELLS, plant)


def run_bench(folder, plant=None):
    deck = bench_deck(BENCH, [".param vdd = 1.2", spice.models()], views(plant))
    output = spice.run(deck, str(folder))
    caps = {}
    for line in output.splitlines():
        match = re.match(r"^(na|nc|ns|pa) INP INN OUTN OUTP fF (.*)$", line.strip())
        if match:
            caps[match.group(1)] = [float(value) for value in match.group(2).split()]
    return spice.figures(output), caps


def ramp_capacitance(folder, node):
    # the ramp runs 10 mV in 1 ps, so the capacitive current swamps the change
    # of the channel current, and the standing current is taken off
    if node == "INP":
        ports, start = "sup g1 0 sup gbn 0", 0.75
    else:
        ports, start = "g1 gbn 0 sup gbn 0", 1.2
    stop = start + 0.01 if node == "INP" else start - 0.01
    deck = "\n".join([
        "* pair ramp check", spice.models(), views(),
        "vsup sup 0 1.2", "vbn gbn 0 0.75",
        "vramp g1 0 pwl(0 %g 1n %g 1.001n %g 2n %g)" % (start, start, stop, stop),
        "x1 %s pair_n_abba" % ports,
        ".control", "tran 0.01p 1.0008n 0.99n",
        "meas tran standing find i(vramp) at=0.999n",
        "meas tran current find i(vramp) at=1.0005n",
        "let cap_ff = abs(current - standing) / %g * 1e15" % RAMP,
        "print cap_ff", ".endc", ".end", ""])
    return dict(spice.figures(spice.run(deck, str(folder))))["cap_ff"]


def test_bench_prints_both_rows_for_every_cell(tmp_path):
    figures, caps = run_bench(tmp_path)
    names = [name for name, _ in figures]
    assert names.count("gate_cap_imbalance_pct") == 4
    assert names.count("drain_cap_imbalance_pct") == 4
    assert sorted(caps) == ["na", "nc", "ns", "pa"]
    for value in caps["na"]:
        assert 1.0 < value < 100.0


def test_gate_and_drain_capacitance_match_a_ramp(tmp_path):
    _, caps = run_bench(tmp_path / "bench")
    gate = ramp_capacitance(tmp_path / "gate", "INP")
    drain = ramp_capacitance(tmp_path / "drain", "OUTN")
    assert caps["na"][0] == pytest.approx(gate, rel=0.05)
    assert caps["na"][2] == pytest.approx(drain, rel=0.05)


@pytest.mark.parametrize("node, index, other", [("INP", 0, 1), ("INN", 1, 0),
                                                 ("OUTN", 2, 3), ("OUTP", 3, 2)])
def test_planted_capacitor_lands_on_its_own_net(tmp_path, node, index, other):
    figures, caps = run_bench(tmp_path, plant=(node, "2f"))
    values = caps["na"]
    assert values[index] - values[other] == pytest.approx(2.0, rel=0.02)
    row = "gate_cap_imbalance_pct" if index < 2 else "drain_cap_imbalance_pct"
    first = [value for name, value in figures if name == row][0]
    pair = values[0:2] if index < 2 else values[2:4]
    assert first == pytest.approx(200 * abs(pair[0] - pair[1]) / sum(pair), abs=2e-4)


def test_garbled_figure_fails():
    with pytest.raises(spice.SimulationError):
        spice.figures("gate_cap_imbalance_pct = nan%\n")


def test_missing_cell_fails(tmp_path):
    deck = bench_deck(BENCH, [".param vdd = 1.2", spice.models()], "")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, str(tmp_path))
