# =============================================================================
# test_mirror_bench.py : mirror ratio bench against planted errors
# =============================================================================

import concurrent.futures
import re

import pytest

from conftest import ROOT, bench_deck, cell_views, inside
from gmcells import spice

BENCH = ROOT / "cells" / "benches" / "mirror.sp"
CELLS = ("mirror_n_1to4", "mirror_p_1to4", "mirror_p_trim")
FIGURE = "ratio_error_pct"

# 1 % of four times the input current, from the output to its source rail,
# in the direction that raises or lowers the output current
PLANTS = {
    "n_up":     ("mirror_n_1to4", "Iplant OUT VSS 1.6u"),
    "n_down":   ("mirror_n_1to4", "Iplant VSS OUT 1.6u"),
    "p_up":     ("mirror_p_1to4", "Iplant VDD OUT 0.16u"),
    "p_down":   ("mirror_p_1to4", "Iplant OUT VDD 0.16u"),

    # one more unit on the output, or on the reference
    "n_output": ("mirror_n_1to4", "Xplant OUT IN VSS sub! sg13_lv_nmos w=1.6u l=0.5u ng=2 m=1"),
    "n_input":  ("mirror_n_1to4", "Xplant IN IN VSS sub! sg13_lv_nmos w=1.6u l=0.5u ng=2 m=1"),
    "p_output": ("mirror_p_1to4", "Xplant OUT IN VDD well! sg13_lv_pmos w=4u l=1u ng=2 m=1"),
}


# process, supply and temperature of the specification's corners
CORNERS = {"tt": ("mos_tt", "res_typ", 1.2, 27),
           "ff": ("mos_ff", "res_bcs", 1.32, -20),
           "ss": ("mos_ss", "res_wcs", 1.08, 100)}

# VDS - VDSsat of a reference unit of each 1:4 cell, read after the op
MARGINS = ["let margin_n = v(nin) - @n.xna.x4.nsg13_lv_nmos[vdss]",
           "let margin_p = v(sup) - v(pin) - @n.xpa.x4.nsg13_lv_pmos[vdss]",
           "print margin_n margin_p"]


def deck(plant=None, cells=True, corner="tt"):
    mos, resistors, vdd, temperature = CORNERS[corner]
    header = [".param vdd = %g" % vdd, ".options temp=%g" % temperature,
              spice.models(mos, resistors)]
    views = cell_views(CELLS, plant and (plant[0], inside(plant[1]))) if cells else ""
    text = bench_deck(BENCH, header, views)
    return text.replace("\nop\n", "\n".join(["\nop"] + MARGINS + [""]))


def read(output):
    figures = spice.figures(output)
    legs = None
    for line in output.splitlines():
        match = re.match(r"^ta OUT1 OUT2 OUT4 OUT8 % (.*)$", line.strip())
        if match:
            legs = [float(value) for value in match.group(1).split()]
    return figures, legs


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # every deck is independent, so they run together
    folder = tmp_path_factory.mktemp("mirror_bench")
    decks = {"base": deck()}
    decks.update({name: deck(plant) for name, plant in PLANTS.items()})
    decks.update({corner: deck(corner=corner) for corner in ("ff", "ss")})
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {name: pool.submit(spice.run, text, str(folder / name))
                for name, text in decks.items()}
    return {name: read(job.result()) for name, job in jobs.items()}


def errors(runs, name):
    figures, _ = runs[name]
    return [value for key, value in figures if key == FIGURE]


# -----------------------------------------------------------------------------
# Readings
# -----------------------------------------------------------------------------

def test_bench_prints_one_figure_per_1to4_cell(runs):
    figures, legs = runs["base"]
    assert [name for name, _ in figures] == ["margin_n", "margin_p", FIGURE, FIGURE]

    # the schematic views have no wiring, and what is left is the gate
    # current of the units, which the reference supplies
    for value in errors(runs, "base") + legs:
        assert -1e-2 < value <= 0
    assert len(legs) == 4


@pytest.mark.parametrize("corner", ["base", "ff", "ss"])
def test_input_currents_keep_the_diodes_saturated(runs, corner):
    figures = dict(runs[corner][0][:2])
    assert figures["margin_n"] > 0.25
    assert figures["margin_p"] > 0.25
    assert figures["margin_n"] < 0.45 and figures["margin_p"] < 0.45


@pytest.mark.parametrize("name, index, expected", [("n_up", 0, 1.0), ("n_down", 0, -1.0),
                                                   ("p_up", 1, 1.0), ("p_down", 1, -1.0)])
def test_planted_current_reads_back(runs, name, index, expected):
    base = errors(runs, "base")
    planted = errors(runs, name)
    assert planted[index] - base[index] == pytest.approx(expected, abs=2e-3)
    assert planted[1 - index] == pytest.approx(base[1 - index], abs=1e-6)


@pytest.mark.parametrize("name, index, expected", [("n_output", 0, 25.0),
                                                   ("n_input", 0, -50.0),
                                                   ("p_output", 1, 25.0)])
def test_extra_unit_matches_hand_calculation(runs, name, index, expected):
    # 5 units against 4 reads 5 / 4 - 1, and 4 units against 2 reads 4 / 8 - 1
    assert errors(runs, name)[index] == pytest.approx(expected, abs=1e-2)


# -----------------------------------------------------------------------------
# Broken input
# -----------------------------------------------------------------------------

def test_missing_cell_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(deck(cells=False), str(tmp_path))


@pytest.mark.parametrize("line", [
    "ratio_error_pct = nan",
    "ratio_error_pct = 0.1%",
    "ratio_error_pct = ",
])
def test_garbled_figure_fails(line):
    with pytest.raises(spice.SimulationError):
        spice.figures(line + "\n")
