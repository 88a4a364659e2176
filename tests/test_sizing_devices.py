# =============================================================================
# test_sizing_devices.py : single-device tables of the sizing study
# =============================================================================

import math
import pathlib

import pytest

from gmcells import kit, spice
from gmcells.sizing import corners, devices
from gmcells.sizing.corners import SizingError

CASES  = pathlib.Path(__file__).resolve().parent / "cases"
OUTPUT = (CASES / "sizing_devices_output.txt").read_text()
POINT  = (CASES / "sizing_devices_point.sp").read_text()

# rppd model card, res_typ and res_wcs sections
RSH_TYP  = 260.0        # ohm/sq
RSH_WCS  = 286.0        # ohm/sq
RZSPEC   = 35e-6        # ohm m, head resistance times drawn width
WIDENING = 0.012        # um, 0.006 in the subcircuit weff plus the model's xw
TC1      = 170e-6       # 1/K, body
TC2      = 0.4e-6       # 1/K2, body
TC1_HEAD = -950e-6      # 1/K, head

# plan, current ratio that holds 1 mS from -20 to 100 C
PLAN_RATIOS = {0.13: 1.23, 0.3: 1.54, 0.5: 1.70, 1.0: 1.96}


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweeps")
    return devices.tables(devices.KINDS, devices.LENGTHS, [corners.corner("tt")],
                          corners.TEMPERATURES, folder)


def operating_point(kind, length, vgs, temperature, folder):
    """gm and |ids| of one device from a plain op deck at the given |VGS|."""
    model = "sg13_lv_%s" % kind
    if kind == "nmos":
        source, gate, drain = 0.0, vgs, 0.6
    else:
        source, gate, drain = 1.2, 1.2 - vgs, 0.6
    deck = POINT.format(models=corners.corner("tt").header(), temperature=temperature,
                        model=model, width=10, length=length,
                        source=source, gate=gate, drain=drain)
    found = dict(spice.figures(spice.run(deck, str(folder))))
    return found["gm"], abs(found["ids"])


# -----------------------------------------------------------------------------
# Tables against a second simulation
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("temperature", [27, 100])
def test_nmos_gm_matches_its_operating_point(sweeps, tmp_path, temperature):
    table = sweeps[("nmos", 0.13, "tt")][temperature]
    current = 100e-6
    vgs = devices.vgs_at_current(table, current)
    gm, ids = operating_point("nmos", 0.13, vgs, temperature, tmp_path)
    assert ids == pytest.approx(current, rel=0.02)
    assert gm == pytest.approx(devices.gm_at_current(table, current), rel=0.02)


def test_pmos_magnitudes_match_its_operating_point(sweeps, tmp_path):
    table = sweeps[("pmos", 0.13, "tt")][27]
    for name in devices.COLUMNS:
        assert min(table[name]) > 0, name
    current = 50e-6
    vgs = devices.vgs_at_current(table, current)
    assert 0.3 < vgs < 1.0
    gm, ids = operating_point("pmos", 0.13, vgs, 27, tmp_path)
    assert ids == pytest.approx(current, rel=0.02)
    assert gm == pytest.approx(devices.gm_at_current(table, current), rel=0.02)


def test_overdrive_is_twice_current_over_gm(sweeps):
    table = sweeps[("nmos", 1.0, "tt")][27]
    current = 100e-6
    gm = devices.gm_at_current(table, current)
    assert devices.overdrive_at_current(table, current) == pytest.approx(2 * current / gm)
    assert 0.05 < devices.overdrive_at_current(table, current) < 0.5


# -----------------------------------------------------------------------------
# Temperature behaviour
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("length", sorted(PLAN_RATIOS))
def test_current_that_holds_1_ms_follows_the_plan(sweeps, length):
    ratio = devices.current_ratio_for_gm(sweeps[("nmos", length, "tt")], 1e-3, -20, 100)
    assert ratio == pytest.approx(PLAN_RATIOS[length], rel=0.05)


def test_nmos_gm_falls_with_temperature_at_constant_current(sweeps):
    tables_by_temp = sweeps[("nmos", 1.0, "tt")]
    gms = [devices.gm_at_current(tables_by_temp[temperature], 100e-6)
           for temperature in corners.TEMPERATURES]
    assert gms[0] > gms[1] > gms[2]
    assert devices.gm_tc(tables_by_temp, 100e-6) == pytest.approx(gms[2] / gms[0] - 1)
    assert devices.gm_tc(tables_by_temp, 100e-6) < 0


def test_coldest_and_hottest_tables_picked_in_either_order(sweeps):
    tables_by_temp = sweeps[("nmos", 0.3, "tt")]
    backwards = dict(reversed(list(tables_by_temp.items())))
    assert devices.gm_tc(backwards, 80e-6) == devices.gm_tc(tables_by_temp, 80e-6)
    assert (devices.current_ratio_for_gm(backwards, 1e-3)
            == devices.current_ratio_for_gm(tables_by_temp, 1e-3, -20, 100))
    with pytest.raises(SizingError, match="no table at 60"):
        devices.gm_tc(tables_by_temp, 80e-6, hot=60)


# -----------------------------------------------------------------------------
# rppd unit
# -----------------------------------------------------------------------------

def hand_rppd(sheet, temperature, width=1.0, length=4.0):
    delta = temperature - 27
    body = sheet * length / (width + WIDENING) * (1 + TC1 * delta + TC2 * delta ** 2)
    head = 2 * RZSPEC / (width * 1e-6) * (1 + TC1_HEAD * delta)
    return body + head


def test_rppd_unit_against_its_model_card(tmp_path):
    typical = devices.rppd(corners.corner("tt"), [27, 100], tmp_path / "typ")
    worst = devices.rppd(corners.corner("ff_rwcs"), [27], tmp_path / "wcs")
    assert typical[27] == pytest.approx(hand_rppd(RSH_TYP, 27), rel=0.03)
    assert typical[100] == pytest.approx(hand_rppd(RSH_TYP, 100), rel=0.03)
    assert typical[100] > typical[27]

    # The head does not follow the corner, so only the body scales by 286/260.
    head = 2 * RZSPEC / 1e-6
    assert (worst[27] - head) / (typical[27] - head) == pytest.approx(RSH_WCS / RSH_TYP,
                                                                      rel=0.005)


# -----------------------------------------------------------------------------
# Lookups
# -----------------------------------------------------------------------------

def square_law_table():
    """gm = sqrt(2 K id) rising to a peak, then falling as in triode."""
    currents = [1e-6 * 2 ** step for step in range(8)]
    gms = [math.sqrt(2 * 1e-3 * current) for current in currents]
    gms[-2:] = [gms[-3] * 0.9, gms[-3] * 0.8]
    return {"vgs": [0.3 + 0.1 * step for step in range(8)], "id": currents, "gm": gms,
            "gds": [1e-6] * 8, "vth": [0.4] * 8}


def test_current_for_gm_on_the_rising_branch():
    table = square_law_table()
    target = 0.8 * table["gm"][5]
    assert devices.current_for_gm(table, target) == pytest.approx(target ** 2 / 2e-3)
    with pytest.raises(SizingError, match="outside"):
        devices.current_for_gm(table, 1.01 * table["gm"][5])
    with pytest.raises(SizingError, match="outside"):
        devices.current_for_gm(table, 0.99 * table["gm"][0])


def test_lookups_by_current_and_their_range():
    table = square_law_table()
    assert devices.gm_at_current(table, 3e-6) == pytest.approx(math.sqrt(6e-9))
    assert devices.vgs_at_current(table, 2e-6) == pytest.approx(0.4)
    assert devices.vgs_at_current(table, 2 ** 0.5 * 1e-6) == pytest.approx(0.35)
    with pytest.raises(SizingError, match="outside"):
        devices.gm_at_current(table, 129e-6)
    with pytest.raises(SizingError, match="outside"):
        devices.vth_at_current(table, 0.99e-6)


@pytest.mark.parametrize("ys, expected", [([1.0, 2.0, 3.0], 15.0), ([3.0, 2.0, 1.0], 25.0)])
def test_crossing_in_both_directions(ys, expected):
    assert devices.crossing([10.0, 20.0, 30.0], ys, 1.5) == pytest.approx(expected)


def test_first_crossing_wins():
    assert devices.crossing([0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 0.0, 2.0], 1.0) == 0.5
    assert devices.crossing([0.0, 1.0, 2.0, 3.0], [2.0, 0.0, 2.0, 0.0], 1.0) == 0.5


def test_current_that_does_not_rise_fails():
    table = dict(square_law_table(), id=[1e-6, 2e-6, 2e-6, 4e-6, 5e-6, 6e-6, 7e-6, 8e-6])
    with pytest.raises(SizingError, match="does not rise"):
        devices.gm_at_current(table, 3e-6)


# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------

def test_case_output_parses():
    found = devices.parse_sweep(OUTPUT, (-20, 100), points=3)
    assert found[100]["gm"] == [0.0005, 0.00055, 0.0006]
    assert found[-20]["vgs"] == [0.5, 0.51, 0.52]
    assert devices.parse_rppd(OUTPUT, (-20, 100)) == {-20: 1093.49, 100: 1107.76}


@pytest.mark.parametrize("old, new, message", [
    ("0.00070", "garbled", "no number"),
    (" 2.5e-06 0.30\n", " 2.5e-06\n", "fields"),
    ("sweep_point 100 2 0.52 8.0e-05 0.00060 5.0e-06 0.22\n", "", "2 rows"),
    ("sweep_point -20 1", "sweep_point -20 4", "out of order"),
])
def test_bad_sweep_rows_fail(old, new, message):
    assert old in OUTPUT
    with pytest.raises(SizingError, match=message):
        devices.parse_sweep(OUTPUT.replace(old, new), (-20, 100), points=3)


def test_missing_or_unasked_sweep_block_fails():
    missing = "\n".join(line for line in OUTPUT.splitlines() if " 100 " not in line)
    with pytest.raises(SizingError, match="no sweep block at 100"):
        devices.parse_sweep(missing, (-20, 100), points=3)
    with pytest.raises(SizingError, match="not asked for"):
        devices.parse_sweep(OUTPUT, (-20,), points=3)
    with pytest.raises(SizingError, match="no sweep block"):
        devices.parse_sweep("", (-20, 100))
    with pytest.raises(SizingError, match="101 expected"):
        devices.parse_sweep(OUTPUT, (-20, 100))


@pytest.mark.parametrize("old, new, message", [
    ("rppd_point 100 1107.76", "", "no rppd row at 100"),
    ("1093.49", "ohms", "no number"),
    ("1093.49", "-1093.49", "not positive"),
    ("rppd_point 100", "rppd_point -20", "second rppd row"),
])
def test_bad_rppd_rows_fail(old, new, message):
    with pytest.raises(SizingError, match=message):
        devices.parse_rppd(OUTPUT.replace(old, new), (-20, 100))


# -----------------------------------------------------------------------------
# Decks and refusals
# -----------------------------------------------------------------------------

def test_deck_has_its_title_first_and_one_block_a_temperature():
    deck = devices.sweep_deck("pmos", 0.5, corners.corner("ss"), corners.TEMPERATURES)
    assert deck.startswith("* sg13_lv_pmos sweep")
    assert ".lib cornerMOSlv.lib mos_ss" in deck
    for temperature in corners.TEMPERATURES:
        assert deck.count("option temp=%d\n" % temperature) == 1


def test_missing_kit_file_fails(monkeypatch, tmp_path):
    corner = corners.corner("tt")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="kit file missing"):
        devices.sweep_deck("nmos", 0.13, corner, corners.TEMPERATURES)
    with pytest.raises(kit.KitError, match="kit file missing"):
        devices.rppd(corner, [27], tmp_path / "run")


def test_unknown_corner_or_kind_fails():
    with pytest.raises(SizingError, match="nokit_tt"):
        corners.corner("nokit_tt")
    with pytest.raises(SizingError, match="nokit_tt"):
        devices.sweep_deck("nmos", 0.13, "nokit_tt", corners.TEMPERATURES)
    with pytest.raises(SizingError, match="not nmos or pmos"):
        devices.sweep_deck("rfnmos", 0.13, "tt", corners.TEMPERATURES)
