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
    (0.199, False, False), (0.201, False, True)])
def test_margin_just_past_each_side_of_a_limit(value, upper, holds):
    limit = study.SUPPLY if upper else study.SQUARER_ON
    assert study.Row("x", "", value, limit, upper).holds is holds


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "0.2"])
def test_row_without_a_number_fails(value):
    with pytest.raises(corners.SizingError):
        study.Row("x", "", value, 0.0, False)


def test_zero_limit_margin_is_taken_against_full_scale():
    assert study.Row("x", "", -0.01, 0.0, False).margin == pytest.approx(-0.1)
    assert study.Row("x", "", 0.02, 0.0, False).margin == pytest.approx(0.2)


def candidate(*margins):
    """A candidate whose rows have the given relative margins."""
    rows = [study.Row("r%d" % index, "", margin * study.FULL_SCALE, 0.0, False)
            for index, margin in enumerate(margins)]
    return study.Candidate({}, None, 0.0, {}, rows)


def test_shortfall_sums_the_failing_margins():
    assert study.shortfall(candidate(0.2, -0.1, -0.3).rows) == pytest.approx(0.4)
    assert study.shortfall(candidate(0.2, 0.0).rows) == 0


def test_pick_fails_the_fewest_conditions_before_the_least_shortfall():
    # one failing row by 3.0 against two failing rows by 0.1 each
    fewer, smaller = candidate(0.5, -3.0), candidate(-0.1, -0.1)
    assert study.best([fewer, smaller]) is fewer
    assert study.best([smaller, fewer]) is fewer


def test_pick_takes_the_least_shortfall_at_equal_counts():
    near, far = candidate(-0.2, -0.3, 0.1), candidate(-0.05, -0.6, 0.9)
    assert study.best([near, far]) is near
    assert study.best([far, near]) is near


def test_pick_keeps_the_smallest_margin():
    picked = study.best([candidate(-0.2, -0.3, 0.1), candidate(-0.05, -0.6, 0.9)])
    assert picked.margin == pytest.approx(-0.3)
    assert picked.rank == pytest.approx((2, 0.5, 0.3))


def test_pick_without_candidates_or_rows_fails():
    with pytest.raises(corners.SizingError):
        study.best([])
    with pytest.raises(corners.SizingError):
        study.best([candidate(-0.1), candidate()])


# -----------------------------------------------------------------------------
# Squarer on, VOV0 at both ends and the switch drop
# -----------------------------------------------------------------------------

def corner_of(name, values, figure="ov", temp=-20):
    """A corner with one figure at one temperature, a value a supply."""
    figures = {"%s_%s" % (figure, circuit.Condition(temp, vdd, 8).key): value
               for vdd, value in zip(corners.SUPPLIES, values)}
    return study.Corner(name, 8, [], figures)


@pytest.mark.parametrize("value, holds", [(0.199, False), (0.201, True)])
def test_squarer_on_just_past_its_limit(value, holds):
    results = {"ff_rwcs": corner_of("ff_rwcs", (0.25, value, 0.3))}
    row = study.squarer_on(results)
    assert row.holds is holds
    assert row.where == "ff_rwcs, -20 C, 1.20 V"


@pytest.mark.parametrize("values, where", [((0.21, 0.25, 0.23), "1.08"),
                                           ((0.25, 0.23, 0.21), "1.32")])
def test_squarer_on_takes_the_smallest_supply_at_its_corner_only(values, where):
    results = {"ff_rwcs": corner_of("ff_rwcs", values),
               "tt": corner_of("tt", (0.1, 0.1, 0.1)),
               "ss_rbcs": corner_of("ss_rbcs", (0.1, 0.1, 0.1), temp=100)}
    row = study.squarer_on(results)
    assert row.value == 0.21
    assert row.where == "ff_rwcs, -20 C, %s V" % where


@pytest.mark.parametrize("values, where", [((0.45, 0.48, 0.46), "1.20"),
                                           ((0.46, 0.45, 0.48), "1.32")])
def test_hot_end_takes_the_largest_supply(values, where):
    results = {"ff_rwcs": corner_of("ff_rwcs", (0.2, 0.2, 0.2)),
               "ss_rbcs": corner_of("ss_rbcs", values, temp=100)}
    assert study.overdrive_end(results, study.HOT_END) == ("ss_rbcs, 100 C, %s V" % where, 0.48)
    assert study.overdrive_end(results, study.COLD_END)[1] == 0.2


def test_squarer_on_without_its_corner_fails():
    with pytest.raises(corners.SizingError, match="ff_rwcs"):
        study.squarer_on({"tt": corner_of("tt", (0.2, 0.2, 0.2))})


@pytest.mark.parametrize("values", [(0.2, 0.2), (0.2, float("nan"), 0.2)])
def test_squarer_on_with_a_missing_or_garbled_value_fails(values):
    with pytest.raises(corners.SizingError):
        study.squarer_on({"ff_rwcs": corner_of("ff_rwcs", values)})


@pytest.mark.parametrize("first, second", [(0.031, 0.018), (0.018, 0.031)])
def test_switch_drop_takes_the_largest_anywhere(first, second):
    results = {"ss": corner_of("ss", (first, 0.01, 0.01), "drop", 100),
               "ff": corner_of("ff", (second, 0.01, 0.01), "drop", 100)}
    where, value = study.switch_drop(results, (100,))
    assert value == 0.031
    assert where == ("ss" if first > second else "ff") + ", 100 C, 1.08 V"


def test_switch_drop_without_its_figure_fails():
    with pytest.raises(corners.SizingError):
        study.switch_drop({"ss": corner_of("ss", (0.02, 0.02, 0.02), "ov", 100)}, (100,))


# -----------------------------------------------------------------------------
# Calibration step
# -----------------------------------------------------------------------------

START = circuit.Sizes(squarer_w=10.0, shunt_w=5.0, core_w=1.0)


def test_rescale_follows_the_gain():
    # gain 2: both steps of the gain go into the width ratio of MA to M1
    sizes = study.rescale(START, 2.0, 0.2, 0.2)
    assert (sizes.squarer_w, sizes.shunt_w, sizes.core_w) == (20.0, 10.0, 0.5)


def test_rescale_follows_the_overdrive():
    # VOV0 twice the target at the cold corner: both widths double
    sizes = study.rescale(START, 4.0, 0.4, 0.2)
    assert (sizes.squarer_w, sizes.shunt_w, sizes.core_w) == (20.0, 10.0, 2.0)


def test_rescale_holds_each_step_within_two():
    sizes = study.rescale(START, 0.4, 0.05, 0.2)
    assert (sizes.squarer_w, sizes.core_w) == (10.0, 0.25)


def test_rescale_of_the_degenerated_pair():
    start = circuit.Sizes(transconductor=circuit.DEGENERATED, output_w=1.0, core_w=1.0)
    sizes = study.rescale(start, 5.0, 1.5, 1.7)
    assert sizes.output_w == pytest.approx(0.8)
    assert sizes.core_w == pytest.approx(round(1.5 / 1.7, 3))


@pytest.mark.parametrize("gain, measured", [(0.0, 0.2), (4.0, -0.1), (float("nan"), 0.2)])
def test_rescale_of_a_broken_round_fails(gain, measured):
    with pytest.raises(corners.SizingError):
        study.rescale(START, gain, measured, 0.2)


# -----------------------------------------------------------------------------
# Study circuit
# -----------------------------------------------------------------------------

def test_drain_switch_on_each_side():
    lines = circuit.netlist(circuit.Sizes(switch_w=40.0))
    for side in "pn":
        switch = next(line for line in lines if line.startswith("xmd" + side))
        assert switch.split()[1:5] == ["out" + side, "bs" + side, "d" + side, "0"]
        assert "w=40.000u l=0.130u" in switch
        assert "bbs%s bs%s 0 v = v(clk) * (v(d%s) + 0.9 * v(vdd))" % (side, side, side) in lines
    assert "xmap dn inp xn 0" in " ".join(lines)
    assert "vclk clk 0 1" in lines
    assert not any(line.startswith("xmw") for line in lines)


@pytest.mark.parametrize("cascode", [0, 8])
def test_every_leg_has_a_cascode_on_pc(cascode):
    sizes = circuit.Sizes(cascode=cascode, leg_cascode_l=0.5, bias_diode_l=0.75)
    lines = "\n".join(circuit.netlist(sizes)).splitlines()
    cascodes = [line.split() for line in lines if line.startswith("xmc")]
    assert len(cascodes) == 2 * (1 + len(circuit.LEGS))
    for name, drain, gate, source, *_ in cascodes:
        assert gate == "pc" and source == "l" + name[3:]
        assert drain == ("f" + name[3] if name.endswith("0") else "c" + name[3:])
    units = {name: next(part for part in rest if part.startswith("m="))
             for name, *rest in cascodes}
    assert units["xmcp0"] == "m=%d" % circuit.BASE and units["xmcn4"] == "m=8"
    diode = next(line for line in lines if line.startswith("xmpc "))
    assert diode.split()[1:4] == ["pc", "pc", "vdd"] and "l=0.750u" in diode
    feed = [line for line in lines if line.startswith("xmnc")]
    assert len(feed) == (2 if cascode else 1)
    assert all(line.split()[2] == "n1" for line in feed)


def test_headroom_of_the_legs_is_taken_on_the_falling_side():
    names = circuit.margins(circuit.Sizes())
    assert "mln0" in names and "mcn0" in names
    assert circuit.MARGINS["map"] == ("dn", "xn")
    assert circuit.terminals("mln0", circuit.Sizes(cascode=8)) == ("vdd", "ln0")
    assert circuit.terminals("mcn0", circuit.Sizes(cascode=8)) == ("ln0", "fn")
    assert circuit.device("mcn0").endswith("sg13_lv_pmos")
    assert circuit.device("mdn").endswith("sg13_lv_nmos")


def test_gated_operating_point_opens_the_switches():
    control = circuit.control(circuit.Condition(27, 1.2, 8, False, True), circuit.Sizes())
    opened = control.index("alter vclk dc=0")
    assert control[opened + 1] == "op"
    assert control[opened + 2] == "let gated_t27_v120_c8 = -i(vvdd)"
    assert control[-1] == "alter vclk dc=1"
    assert any("cout_t27_v120_c8 = @n.xmdn.nsg13_lv_nmos[cjd]" in line for line in control)
    assert "let drop_t27_v120_c8 = v(outn) - v(dn)" in control


# -----------------------------------------------------------------------------
# Hand calculations
# -----------------------------------------------------------------------------

def test_average_supply_takes_half_a_cycle_gated():
    figures = {"idd_t27_v120_c8": 700e-6, "gated_t27_v120_c8": 120e-6}
    result = study.Corner("tt", 8, [], figures)
    # half a cycle at 700 uA, half with the switches open at 120 uA
    assert result.average_supply(27, 1.2) == pytest.approx(410e-6)


@pytest.mark.parametrize("gated", [None, float("nan"), "120e-6"])
def test_average_supply_without_the_gated_current_fails(gated):
    figures = {"idd_t27_v120_c8": 700e-6}
    if gated is not None:
        figures["gated_t27_v120_c8"] = gated
    with pytest.raises(corners.SizingError):
        study.Corner("tt", 8, [], figures).average_supply(27, 1.2)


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
    # two core branches and the copy that feeds the PC diode
    parts = (2 * typical.at("ia", 27, 1.2) + 2 * typical.at("ib", 27, 1.2)
             + 3 * typical.at("icore", 27, 1.2))
    assert typical.at("idd0", 27, 1.2) == pytest.approx(parts, rel=0.03)


@pytest.mark.parametrize("vdd", corners.SUPPLIES)
def test_gated_current_against_the_branches(typical, vdd):
    # with the switches open the squarer's share of the rest current is gone,
    # and the follower loops keep IB flowing through the shunt devices
    hand = typical.at("idd0", 27, vdd) - 2 * typical.at("ia", 27, vdd)
    assert typical.at("gated", 27, vdd) == pytest.approx(hand, rel=0.005)
    average = 0.5 * (typical.at("idd", 27, vdd) + hand)
    assert typical.average_supply(27, vdd) == pytest.approx(average, rel=0.01)


def test_switch_drop_against_its_on_resistance(typical):
    # the loaded side's switch carries the squarer's current at full scale,
    # and a bootstrapped 20 um switch stays near 50 ohm
    current = (1.2 - typical.at("outlow", 27, 1.2)) / typical.load(27, 1.2)
    resistance = typical.at("drop", 27, 1.2) / current
    assert 20 < resistance < 80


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
# Report
# -----------------------------------------------------------------------------

def test_left_out_names_every_value(monkeypatch):
    monkeypatch.setattr(study, "LEFT_OUT", {"squarer_l": (0.13, 0.3), "core_l": (0.13,)})
    text = " ".join(report.left_out())
    assert "squarer length 0.13 and 0.3 um and core length 0.13 um" in text
    monkeypatch.setattr(study, "LEFT_OUT", {})
    assert report.left_out() == []


def test_summary_gives_the_count_and_the_shortfall():
    text = report.summary(candidate(0.4, -0.25, -0.5), 12)
    assert text.startswith("12 candidates. The best fails 2 of 3 conditions")
    assert "shortfall of 0.75" in text and "-0.50 (r2)" in text


def test_failing_rows_alone_are_printed():
    picked = candidate(0.4, -0.25, -0.5)
    rows = report.condition_rows(picked, picked.failing)
    assert [row[0] for row in rows] == ["r1", "r2"]
    assert [row[-1] for row in rows] == ["-0.25", "-0.50"]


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
                 "shunt on", "headroom, output mirror", "headroom, follower source cascode",
                 "linearity", "supply current", "drift, highest", "drift, lowest",
                 "offset, 3 sigma", "settling"):
        assert name in text
    for figure in ("VOV0, ff_rwcs, -20 C", "VOV0, ss_rbcs, 100 C", "drain switch of the",
                   "Shortfall", "PC diode", "Leg cascodes", "Drain switches"):
        assert figure in text
