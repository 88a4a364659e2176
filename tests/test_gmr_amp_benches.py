# =============================================================================
# test_gmr_amp_benches.py : gmr_amp benches on a behavioural amplifier
# =============================================================================

import math
import re
import shutil
import subprocess

import pytest

from conftest import GMR_BENCHES as BENCHES, ROOT, gmr_run
from gmcells import spice

IDEAL   = ROOT / "tests" / "cases" / "gmr_amp_ideal.sp"
LEVELS  = [-0.1 + 0.01 * index for index in range(21)]


def ideal(**values):
    text = IDEAL.read_text()
    for name, value in values.items():
        text, count = re.subn(r"\b%s = \S+" % name, "%s = %r" % (name, value), text, count=1)
        assert count == 1, name
    return text


def loaded(text, ohms):
    """The amplifier with its outputs driven through ohms, so that with the
    fixture's 200 fF each output settles with one time constant."""
    for side in ("p", "n"):
        driver = "b%s OUT%s VSS v" % (side, side.upper())
        assert driver in text
        text = text.replace(driver, "r%s s%s OUT%s %g\nb%s s%s VSS v"
                            % (side, side, side.upper(), ohms, side, side))
    return text


def recovering(text, seconds):
    """The amplifier with its gain rising through one pole of the given time
    constant after each CLK edge, as an output recovering from turn-on."""
    assert text.count("v(high) * v(diff)") == 2
    text = text.replace("v(high) * v(diff)", "v(on) * v(diff)")
    return text.replace(".ends", "rrecover high on 1k\ncrecover on VSS %g\n.ends" % (seconds / 1e3))


def run_all(bench, folder, dut, temp=27, vdd=1.2, benches=BENCHES):
    """Every value that one bench prints under each name, in order, with the
    given amplifier at one temperature and supply."""
    values = {}
    for name, value in gmr_run(benches / bench, folder, dut, vdd, temp, benches=benches):
        values.setdefault(name, []).append(value)
    return values


def run(bench, folder, dut, temp=27, vdd=1.2, benches=BENCHES):
    """The last value printed under each name."""
    return {name: values[-1]
            for name, values in run_all(bench, folder, dut, temp, vdd, benches).items()}


def fit(gain, cubic):
    """Best-fit slope and deviation of the staircase, by hand."""
    outputs = [gain * level + cubic * level ** 3 for level in LEVELS]
    slope = sum(x * y for x, y in zip(LEVELS, outputs)) / sum(x * x for x in LEVELS)
    deviation = max(abs(y - slope * x) for x, y in zip(LEVELS, outputs))
    return slope, 100 * deviation / (max(outputs) - min(outputs))


# -----------------------------------------------------------------------------
# Trim search
# -----------------------------------------------------------------------------

# gain0 with a step of 0.05 V/V a code: the code kept and why
SEARCH = [
    (3.63,   7,  "7 lies 0.02 below 4, 8 lies 0.03 above"),
    (3.62,   8,  "7 lies 0.03 below 4, 8 lies 0.02 above"),
    (3.626,  7,  "just past the midpoint of 7 and 8, on the lower side"),
    (3.624,  8,  "just past the midpoint of 7 and 8, on the upper side"),
    (4.5,    0,  "every code above 4"),
    (2.0,    15, "every code below 4"),
]


@pytest.mark.parametrize("gain0, code, reason", SEARCH, ids=[case[2] for case in SEARCH])
def test_search_keeps_the_code_closest_to_4(tmp_path, gain0, code, reason):
    figures = run("trim.sp", tmp_path, ideal(gain0=gain0))
    assert figures["trim_code"] == code
    assert figures["gain_vv"] == pytest.approx(gain0 + 0.05 * code, abs=1e-6)


def test_search_runs_at_27_C_and_1_2_V(tmp_path):
    # a gain that depends on temperature and supply is trimmed at 27 C, 1.2 V
    figures = run("trim.sp", tmp_path, ideal(gain0=3.63, tc=0.01, sc=1.0), temp=100, vdd=1.08)
    assert figures["trim_code"] == 7
    assert figures["gain_vv"] == pytest.approx(3.98, abs=1e-6)


# -----------------------------------------------------------------------------
# Drift, linearity and supply against hand values
# -----------------------------------------------------------------------------

def test_drift_against_hand_value(tmp_path):
    figures = run("drift.sp", tmp_path, ideal(gain0=3.6, tc=1e-3, sc=0.05), temp=100, vdd=1.08)
    assert figures["trim_code"] == 8
    assert figures["drift_pct"] == pytest.approx(100 * (1.073 * 0.994 - 1), abs=1e-4)


def test_drift_sense_at_cold(tmp_path):
    figures = run("drift.sp", tmp_path, ideal(gain0=3.6, tc=1e-3), temp=-20)
    assert figures["drift_pct"] == pytest.approx(-4.7, abs=1e-4)


def test_linearity_against_hand_fit(tmp_path):
    # the cubic term takes 0.1316 V/V off the slope, so the search keeps 11
    figures = run("linearity.sp", tmp_path, ideal(gain0=3.6, cubic=-20.0))
    slope, deviation = fit(3.6 + 0.05 * 11, -20.0)
    assert figures["trim_code"] == 11
    assert figures["gain_vv"] == pytest.approx(slope, rel=1e-5)
    assert figures["deviation_pct"] == pytest.approx(deviation, rel=1e-3)
    assert figures["switch_drop_mv"] == pytest.approx(20.0, abs=1e-3)


def test_linearity_of_a_straight_line_is_zero(tmp_path):
    figures = run("linearity.sp", tmp_path, ideal(gain0=3.6))
    assert abs(figures["deviation_pct"]) < 1e-4


def test_supply_against_hand_value(tmp_path):
    # 110 uA in the resistor at 1.32 V, and 200 uA for half of each period
    figures = run("supply.sp", tmp_path, ideal(gain0=3.6), vdd=1.32)
    assert figures["idd_avg_ua"] == pytest.approx(110 + 100, rel=5e-3)


@pytest.mark.parametrize("ohms", [1000, 2000])
def test_settling_against_one_time_constant(tmp_path, ohms):
    # 0.4 % of a step is left after ln(250) = 5.52 time constants of RL x 200 fF
    figures = run_all("settling.sp", tmp_path, loaded(ideal(gain0=3.6), ohms))
    expected = 1e9 * ohms * 200e-15 * math.log(250)
    assert len(figures["t_settle_ns"]) == 12
    for value in figures["t_settle_ns"]:
        assert value == pytest.approx(expected, abs=0.02)


def test_settling_excursions_are_the_largest_of_any_edge(tmp_path):
    # PB steps 5 mV after +100 mV and 10 mV after -100 mV, the last edge's
    # sign; X steps 20 mV on XP, the larger, at every edge
    figures = run_all("settling.sp", tmp_path, ideal(gain0=3.6))
    assert figures["pb_excursion_mv"] == [pytest.approx(10.0, abs=0.05)]
    assert figures["x_excursion_mv"] == [pytest.approx(20.0, abs=0.3)]


def test_output_that_never_settles_takes_the_whole_phase(tmp_path):
    # 10 kohm gives 11 ns, longer than the 5 ns phases of the burst
    figures = run_all("settling.sp", tmp_path, loaded(ideal(gain0=3.6), 10000))
    assert figures["t_settle_ns"][2:] == [pytest.approx(4.99, abs=0.01)] * 10


# -----------------------------------------------------------------------------
# Staircase after the turn-on edge
# -----------------------------------------------------------------------------

EARLY    = ROOT / "tests" / "faults" / "early_staircase.patch"
RECOVERY = 2e-9       # s, 11 ns to 0.4 %, slower than any single edge of the schematic


def early_benches(folder):
    """A copy of the benches with the planted early staircase."""
    copy = folder / "early"
    shutil.copytree(BENCHES, copy / "blocks" / "gmr_amp" / "benches")
    subprocess.run(["patch", "-p1", "-s", "-i", str(EARLY)], cwd=copy, check=True)
    return copy / "blocks" / "gmr_amp" / "benches"


def reads_the_line(figures):
    """Whether the linearity bench read the straight line of gain 3.6 + 0.05
    code: code 8 kept at 4 V/V, and no deviation past a tenth of the row."""
    return (figures["trim_code"] == 8 and abs(figures["gain_vv"] - 4.0) < 1e-3
            and figures["deviation_pct"] < 0.04)


def test_staircase_reads_an_output_recovering_from_the_edge(tmp_path):
    figures = run("linearity.sp", tmp_path, recovering(ideal(gain0=3.6), RECOVERY))
    assert reads_the_line(figures), figures


def test_early_staircase_misreads_an_output_recovering_from_the_edge(tmp_path):
    figures = run("linearity.sp", tmp_path, recovering(ideal(gain0=3.6), RECOVERY),
                  benches=early_benches(tmp_path))
    assert not reads_the_line(figures), figures


def test_early_staircase_reads_an_output_that_settles_at_once(tmp_path):
    # the planted copy differs only in its timing
    figures = run("linearity.sp", tmp_path, ideal(gain0=3.6), benches=early_benches(tmp_path))
    assert reads_the_line(figures), figures


# -----------------------------------------------------------------------------
# Broken inputs
# -----------------------------------------------------------------------------

def test_bench_without_amplifier_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("trim.sp", tmp_path, "")


def test_flat_output_fails(tmp_path):
    # no swing: the deviation is 0 / 0, which must not read as a number
    with pytest.raises(spice.SimulationError):
        run("linearity.sp", tmp_path, ideal(gain0=0.0, gainstep=0.0))
