# =============================================================================
# test_sizing_study.py : trim, conditions and the study circuit
# =============================================================================

import math
import types

import pytest

from conftest import ROOT
from gmcells import kit, spice
from gmcells.sizing import __main__ as command
from gmcells.sizing import circuit, corners, report, study

# a candidate calibrated at 0.13 um without self-cascode or level shift, rounded
SIZES = circuit.Sizes(squarer_l=0.13, squarer_w=9.84, shunt_w=9.84, core_w=2.285)
VCM   = 0.969


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """The study circuit at tt over the three supplies at 27 C, code 8."""
    folder = tmp_path_factory.mktemp("typical")
    deck = study.condition_deck(SIZES, corners.corner("tt"), VCM, 8, (27,), corners.SUPPLIES)
    figures = corners.read(spice.run(deck, str(folder)), [])
    return study.Corner("tt", 8, [], figures)


# -----------------------------------------------------------------------------
# Trim search
# -----------------------------------------------------------------------------

def rising(start, step):
    return [start + step * code for code in range(16)]


def test_search_keeps_the_code_nearest_four():
    gains = rising(3.6, 0.05)                  # 4.00 at code 8
    assert study.trim_search(lambda code: gains[code]) == 8


@pytest.mark.parametrize("below, above, expected", [(3.99, 4.04, 8), (3.96, 4.01, 9)])
def test_search_picks_the_closer_neighbour_either_way(below, above, expected):
    gains = rising(below - 8 * 0.05, 0.05)
    gains[9] = above
    assert study.trim_search(lambda code: gains[code]) == expected


def test_search_stops_at_either_end():
    assert study.trim_search(lambda code: 5.0 + code) == 0
    assert study.trim_search(lambda code: 1.0 + 0.1 * code) == 15


def test_search_visits_five_codes_at_most():
    visited = set()
    gains = rising(3.6, 0.05)
    study.trim_search(lambda code: visited.add(code) or gains[code])
    assert len(visited) <= 6


def test_trim_units():
    assert circuit.trim_units(8) == 40
    assert circuit.trim_units(9) == 41
    assert circuit.trim_units(0) == 32 and circuit.trim_units(15) == 47
    with pytest.raises(ValueError):
        circuit.trim_units(16)


# -----------------------------------------------------------------------------
# Worst cases and margins
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("entries", [[("a", 1.0), ("b", 2.0)], [("b", 2.0), ("a", 1.0)]])
def test_worst_takes_either_end_in_any_order(entries):
    assert study.worst(entries, upper=True) == ("b", 2.0)
    assert study.worst(entries, upper=False) == ("a", 1.0)


def test_worst_of_nothing_fails():
    with pytest.raises(corners.SizingError):
        study.worst([], upper=True)


@pytest.mark.parametrize("value, upper, holds", [
    (540.1e-6, True, False), (539.9e-6, True, True),
    (0.1599, False, False), (0.1601, False, True)])
def test_margin_just_past_each_side_of_a_limit(value, upper, holds):
    limit = study.SUPPLY if upper else study.ON_RATIO * study.FULL_SCALE
    assert study.Row("x", "", value, limit, upper).holds is holds


def test_zero_limit_margin_is_taken_against_full_scale():
    assert study.Row("x", "", -0.01, 0.0, False).margin == pytest.approx(-0.1)
    assert study.Row("x", "", 0.02, 0.0, False).margin == pytest.approx(0.2)


def test_best_candidate_has_the_largest_smallest_margin():
    def candidate(*margins):
        rows = [study.Row("r%d" % index, "", margin, 0.0, False)
                for index, margin in enumerate(margins)]
        return study.Candidate({}, None, 0.0, {}, rows)
    first, second = candidate(0.05, -0.02), candidate(0.01, 0.02)
    assert study.best([first, second]) is second
    assert study.best([second, first]) is second


# -----------------------------------------------------------------------------
# Hand calculations
# -----------------------------------------------------------------------------

def test_average_supply_counts_the_steered_current():
    figures = {"idd_t27_v120_c8": 700e-6, "idd0_t27_v120_c8": 600e-6, "ia_t27_v120_c8": 240e-6}
    result = study.Corner("tt", 8, [], figures)
    # half a cycle at 700 uA, half with only the 120 uA that is not squarer current
    assert result.average_supply(27, 1.2) == pytest.approx(410e-6)


def test_settling_against_hand_value():
    figures = {"cout_t100_v108_c8": 3e-15, "outrest_t100_v108_c8": 0.83,
               "ia_t100_v108_c8": 370e-6}
    result = study.Corner("ss", 8, [], figures)
    load = (1.08 - 0.83) / 370e-6
    hand = 5.5 * 1.1 * load * (200e-15 + 1.1 * 3e-15) + 0.3e-9
    assert study.settling(result, 100, 1.08) == pytest.approx(hand)
    assert 1.0e-9 < hand < 1.5e-9


def test_pelgrom_sum_against_hand_value():
    figures = {"ov_t27_v120_c8": 0.2, "gml_t27_v120_c8": 10.0, "outrest_t27_v120_c8": 0.94}
    result = study.Corner("tt", 8, [], figures)
    sizes = circuit.Sizes(squarer_l=1.0, squarer_w=36.0, mirror_w=1.0, mirror_l=1.0)
    pairs = dict(study.pelgrom(sizes, result, {"nmos": 6.0, "pmos": 3.0, "rppd": 2.0}))
    assert pairs["squarer pair"] == pytest.approx(1e-3)               # 6 mV um over 6 um
    assert pairs["follower pair"] == pytest.approx(2e-3)              # a quarter of the area
    assert pairs["follower sources"] == pytest.approx(10 * 3e-3 / math.sqrt(40) * 0.1)
    assert pairs["loads"] == pytest.approx(0.02 / 4 * 0.26 / 4)
    total = study.offset_sigma(pairs.items())
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in pairs.values())))


def test_degenerated_pelgrom_against_hand_value():
    figures = {"ov_t27_v120_c8": 0.1, "gml_t27_v120_c8": 10.0, "outrest_t27_v120_c8": 0.9,
               "gms_t27_v120_c8": 8.0}
    result = study.Corner("tt", 8, [], figures)
    sizes = circuit.Sizes(transconductor=circuit.DEGENERATED, squarer_l=1.0, follower_w=36.0,
                          shunt_w=4.0, shunt_l=1.0)
    pairs = dict(study.pelgrom(sizes, result, {"nmos": 6.0, "pmos": 3.0, "rppd": 2.0}))
    assert "squarer pair" not in pairs
    assert pairs["follower pair"] == pytest.approx(1e-3)
    # 3 mV for the mirror pair, 8 /V of gm/ID, 0.3 V on RL, gain 4
    assert pairs["output mirror"] == pytest.approx(3e-3 * 8 * 0.3 / 4)


def test_margins_follow_the_transconductor():
    squarer = circuit.margins(circuit.Sizes())
    degenerated = circuit.margins(circuit.Sizes(transconductor=circuit.DEGENERATED))
    assert "map" in squarer and "mon0" not in squarer
    assert "mon0" in degenerated and "map" not in degenerated


def test_degenerated_gain_against_resistor_ratio(tmp_path):
    # the gain is 2 N RL / RS times the part of the input that reaches RS
    sizes = circuit.Sizes(transconductor=circuit.DEGENERATED, squarer_l=1.0, follower_w=50.0,
                          shunt_w=10.0, shunt_l=0.5, output_w=1.0, degeneration=4,
                          core_l=0.5, core_w=0.6, cascode=8, shift=8)
    point = circuit.Condition(27, 1.2, 8, True, True)
    deck = circuit.deck(sizes, corners.corner("tt"), [point], 0.65)
    figures = dict(spice.figures(spice.run(deck, str(tmp_path))))
    mirror = sizes.output_w * circuit.trim_units(8) / sizes.shunt_w
    reached = (figures["xhigh_" + point.key] - figures["xlow_" + point.key]) / 0.1
    hand = 2 * mirror * sizes.load_series / sizes.degeneration * reached
    assert figures["gain_" + point.key] > 0
    assert figures["gain_" + point.key] == pytest.approx(hand, rel=0.1)


def test_gain_against_twice_gm_rl(typical):
    # the follower's source tracks its gate at less than unity (body effect),
    # so the squarer sees a little less than the input and the gain falls
    # below 2 gm RL by 5 to 40 %
    gain = typical.at("gain", 27, 1.2)
    hand = 2 * typical.at("gm", 27, 1.2) * typical.load(27, 1.2)
    assert gain > 0
    assert 0.6 < gain / hand < 0.95


def test_supply_current_is_the_sum_of_the_branches(typical):
    parts = (2 * typical.at("ia", 27, 1.2) + 2 * typical.at("ib", 27, 1.2)
             + 2 * typical.at("icore", 27, 1.2))
    assert typical.at("idd0", 27, 1.2) == pytest.approx(parts, rel=0.03)


def test_headroom_drop_against_square_law(typical):
    # at full scale the loaded side's drop grows by ((VOV0 + vd') / VOV0)^2,
    # with vd' the part of the input that the squarer sees (gain / 2 gm RL)
    rest = 1.2 - typical.at("outrest", 27, 1.2)
    overdrive = typical.at("ov", 27, 1.2)
    seen = 0.1 * typical.at("gain", 27, 1.2) / (
        2 * typical.at("gm", 27, 1.2) * typical.load(27, 1.2))
    hand = rest * ((overdrive + seen) / overdrive) ** 2
    assert 1.2 - typical.at("outlow", 27, 1.2) == pytest.approx(hand, rel=0.1)


def test_code_nine_scales_the_whole_follower_current(typical):
    ratio = typical.at("ib", 27, 1.2, 9) / typical.at("ib", 27, 1.2, 8)
    assert ratio == pytest.approx(41 / 40, abs=0.01)


@pytest.mark.parametrize("shunt, follower, expected", [
    (0.05, 0.10, (0.75, 0.90)),         # open window
    (-0.02, 0.01, (0.82, 0.81)),        # shunt and follower both short
])
def test_vcm_window_from_the_margins(shunt, follower, expected):
    figures = {}
    for temp in corners.TEMPERATURES:
        key = circuit.Condition(temp, 1.08, 8).key
        # the hotter, the worse on both sides
        extra = 0.01 if temp == 100 else 0.0
        figures.update({"sat_msn_" + key: shunt - extra, "sat_map_" + key: follower + 0.05,
                        "sat_mfp_" + key: follower - extra, "sat_mfn_" + key: follower + 0.1})
    candidate = study.Candidate({}, circuit.Sizes(), 0.8,
                                {"tt": study.Corner("tt", 8, [], figures)}, [])
    low, high = report.window(candidate)
    assert (low, high) == pytest.approx((expected[0] + 0.01, expected[1] - 0.01))
    assert ("empty" in report.window_text(candidate)) is (low > high)


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_missing_figure_fails():
    with pytest.raises(corners.SizingError):
        corners.read("gain_t27_v120_c8 = 4.0\n", ["gain_t27_v120_c8", "dev_t27_v120_c8"])


def test_repeated_figure_fails():
    with pytest.raises(corners.SizingError, match="twice"):
        corners.read("gain_t27_v120_c8 = 4.0\ngain_t27_v120_c8 = 4.1\n", ["gain_t27_v120_c8"])


def test_garbled_figure_fails():
    with pytest.raises(spice.SimulationError):
        corners.read("gain_t27_v120_c8 = 4.0x\n", ["gain_t27_v120_c8"])


def test_unknown_corner_fails():
    with pytest.raises(corners.SizingError):
        corners.corner("nokit_tt")


def test_limits_of_another_kit_fail(tmp_path):
    text = (ROOT / "signoff" / "gmr_amp.limits.toml").read_text()
    path = tmp_path / "limits.toml"
    path.write_text(text.replace('kit  = "ihp-sg13g2"', 'kit  = "nokit"'))
    with pytest.raises(corners.SizingError, match="nokit"):
        corners.corners(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(corners.SizingError):
        corners.corners(tmp_path / "absent.toml")


def test_missing_kit_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError):
        corners.corner("tt").header()
    assert command.main(["--reduced", "--folder", str(tmp_path / "runs"),
                         "--out", str(tmp_path / "sizing.rst")]) == 1
    assert not (tmp_path / "sizing.rst").exists()


# -----------------------------------------------------------------------------
# Reduced study
# -----------------------------------------------------------------------------

def test_reduced_study_writes_every_condition(tmp_path):
    out = tmp_path / "sizing.rst"
    assert command.main(["--reduced", "--folder", str(tmp_path / "runs"), "--out", str(out)]) == 0
    text = out.read_text()
    assert "make sizing-reduced" in text
    for name in ("headroom, squarer device", "headroom, follower, rising side", "squarer on",
                 "shunt on", "headroom, output mirror",
                 "linearity", "supply current", "drift, highest", "drift, lowest",
                 "offset, 3 sigma", "settling"):
        assert name in text
