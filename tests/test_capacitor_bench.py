# =============================================================================
# test_capacitor_bench.py : capacitors bench against hand values
# =============================================================================

import re

import pytest

from conftest import ROOT, bench_deck, cell_views, inside
from gmcells import devices, kit, spice

BENCH = ROOT / "cells" / "benches" / "capacitors.sp"
CELLS = {"s": ("cap_2x2", 2), "l": ("cap_4x4", 8)}


def models():
    # the arrays hold cap_cmim units and one ptap1, so the MOS models are left out
    kit.kit_path("libs.tech", "ngspice", "models", "cornerCAP.lib")
    kit.kit_path("libs.tech", "ngspice", "models", "cornerRES.lib")
    return ".lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n"


def run_bench(folder, plant=None, cells=None):
    if plant:
        plant = ("cap_2x2", inside("Cplant %s 0 %s" % plant))
    views = cell_views(cells or [cell for cell, _ in CELLS.values()], plant)
    output = spice.run(bench_deck(BENCH, [".param vdd = 1.2", models()], views), str(folder))
    caps = {}
    for line in output.splitlines():
        match = re.match(r"^(s|l) CA CB fF (.*)$", line.strip())
        if match:
            caps[match.group(1)] = [float(value) for value in match.group(2).split()]
    return [value for name, value in spice.figures(output) if name == "ratio_error_pct"], caps


def unit_capacitance_ff(side):
    # the kit's area and perimeter terms, 1.5 fF/um2 and 40 aF/um
    area = devices.microns(kit.rule("cmim_caspec")) * 1e-6 * 1e-12
    perimeter = devices.microns(kit.rule("cmim_cpspec")) * 1e-6 * 1e-6
    return (area * side * side + perimeter * 4 * side) * 1e15


def test_bench_prints_one_figure_per_cell(tmp_path):
    figures, caps = run_bench(tmp_path)
    assert figures == [0.0, 0.0]
    assert sorted(caps) == ["l", "s"]


def test_capacitance_matches_the_kit_terms_by_hand(tmp_path):
    _, caps = run_bench(tmp_path)
    unit = unit_capacitance_ff(5.0)
    assert unit == pytest.approx(38.3)
    for key, (_, units) in CELLS.items():
        assert caps[key] == pytest.approx([units * unit] * 2, rel=1e-3)


@pytest.mark.parametrize("net, index, sign", [("CA", 0, 1), ("CB", 1, -1)])
def test_planted_capacitor_reads_back_with_its_sign(tmp_path, net, index, sign):
    figures, caps = run_bench(tmp_path, plant=(net, "1f"))
    assert caps["s"][index] - caps["s"][1 - index] == pytest.approx(1.0, rel=0.01)

    # 1 fF on one of two 76.6 fF halves
    halves = [2 * unit_capacitance_ff(5.0)] * 2
    halves[index] += 1.0
    assert sign * figures[0] > 1.0
    assert figures[0] == pytest.approx(100 * (halves[0] / halves[1] - 1), rel=1e-3)
    assert figures[1] == 0.0


def test_garbled_figure_fails():
    with pytest.raises(spice.SimulationError):
        spice.figures("ratio_error_pct = -nan\n")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_bench(tmp_path, cells=["cap_4x4"])
