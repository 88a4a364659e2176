# =============================================================================
# test_sizing_mismatch.py : Monte Carlo pair coefficients against the kit card
# =============================================================================

import math
import re

import pytest

from cases import sizing_mismatch_outputs as outputs
from gmcells import kit, spice
from gmcells.sizing import mismatch
from gmcells.sizing.corners import SizingError

SEEDS = tuple(range(1, 101))

# A band of 2.5 sigma of the estimate is 18 % at 100 seeds, well below the 29 %
# by which a lost or doubled sqrt(2) would move a coefficient.
BAND = 2.5

# sg13g2_moslv_mismatch.lib, per device
DELVTO = {"nmos": 3.9e-3, "pmos": 2.2e-3}      # V um
FACTUO = {"nmos": 0.005,  "pmos": 0.0033}      # um
DW_MM  = 4e-3                                  # um, absolute
DL_MM  = 2e-3                                  # um, absolute

# resistors_mod_mismatch.lib and cornerRES.lib, rppd
RSH     = 260.0         # ohm
XW      = 0.006         # um, added once in the subcircuit and once in the model
RZSPEC  = 35.0          # ohm um a contact
SMM_RSH = 1.5           # % um
SMM_W   = 0.01          # um^1.5
SMM_L   = 0.01          # um^1.5


@pytest.fixture(scope="module")
def measure(tmp_path_factory):
    found = {}

    def run(kind, width=None, length=None):
        key = (kind, width, length)
        if key not in found:
            folder = tmp_path_factory.mktemp("%s_%s_%s" % key)
            found[key] = mismatch.coefficient(kind, SEEDS, folder, width, length)
        return found[key]
    return run


def band(hand, count):
    return BAND * hand / math.sqrt(2 * (count - 1))


def typical(deck):
    return deck.replace("mos_tt_mismatch", "mos_tt").replace("res_typ_mismatch", "res_typ")


# -----------------------------------------------------------------------------
# Hand values
# -----------------------------------------------------------------------------

def gm_over_id(kind, folder):
    size = mismatch.COEFFICIENT_SIZES[kind]
    deck = mismatch.pair_deck(kind, size.width, size.length, 1, size.current)
    figures = dict(spice.figures(spice.run(deck, str(folder))))
    return figures["gm"] / figures["ids"]


def mos_hand(kind, gm_id):
    # The current of a device moves by dI/I = dfactuo + dW/W - dL/L, which
    # the fixed current turns into a gate voltage of dI/I over gm/ID.
    size = mismatch.COEFFICIENT_SIZES[kind]
    area = size.width * size.length
    current = math.sqrt(FACTUO[kind] ** 2 / area + (DW_MM / size.width) ** 2
                        + (DL_MM / size.length) ** 2)
    device = math.sqrt(DELVTO[kind] ** 2 / area + (current / gm_id) ** 2)
    return math.sqrt(2) * device * math.sqrt(area) * 1e3


def rppd_hand():
    # r3_cmc scales rsh by smm_rsh over sqrt(L W) and moves W by smm_w over
    # sqrt(L) and L by smm_l over sqrt(W), with the W handed to the model
    # (sw_mmgeo is 0). The contacts do not vary, so the body's share of the
    # resistance dilutes the spread.
    size = mismatch.COEFFICIENT_SIZES["rppd"]
    width = size.width + XW
    effective = size.width + 2 * XW
    length = size.length
    body = RSH * length / effective
    share = body / (body + 2 * RZSPEC / size.width)
    relative = math.sqrt((0.01 * SMM_RSH) ** 2 / (length * width)
                         + (SMM_W / math.sqrt(length) / effective) ** 2
                         + (SMM_L / math.sqrt(width) / length) ** 2)
    return math.sqrt(2) * share * relative * math.sqrt(size.width * size.length) * 100


def test_rppd_pair_against_hand_resistance(tmp_path):
    # typical models, the first unit twice as long in the second run
    size = mismatch.COEFFICIENT_SIZES["rppd"]

    def resistance(length):
        return RSH * length / (size.width + 2 * XW) + 2 * RZSPEC / size.width

    deck = typical(mismatch.rppd_pair_deck(size.width, size.length, 1))
    figures = dict(spice.figures(spice.run(deck, str(tmp_path / "equal"))))
    assert figures["r1"] == pytest.approx(resistance(size.length), rel=1e-3)
    assert figures["dr"] == 0

    longer, count = re.subn(r"^(xr1 .*) l=%gu$" % size.length, r"\1 l=%gu" % (2 * size.length),
                            deck, flags=re.MULTILINE)
    assert count == 1
    figures = dict(spice.figures(spice.run(longer, str(tmp_path / "longer"))))
    first, second = resistance(2 * size.length), resistance(size.length)
    assert figures["dr"] == pytest.approx(2 * (first - second) / (first + second), rel=1e-3)


def gate_voltage(kind, width, folder):
    # source-gate for pmos, from a single diode-connected device
    size = mismatch.COEFFICIENT_SIZES[kind]
    if kind == "nmos":
        device = ["ib1 0 d %g" % size.current,
                  "xm1 d d 0 0 sg13_lv_nmos w=%gu l=%gu ng=1" % (width, size.length)]
    else:
        device = ["vdd s 0 %g" % mismatch.SUPPLY, "ib1 d 0 %g" % size.current,
                  "xm1 d d s s sg13_lv_pmos w=%gu l=%gu ng=1" % (width, size.length)]
    deck = "\n".join(["* single %s" % kind, spice.models()] + device
                      + [".control", "op", "let vd = v(d)", "print vd", ".endc", ".end", ""])
    drain = dict(spice.figures(spice.run(deck, str(folder))))["vd"]
    return drain if kind == "nmos" else mismatch.SUPPLY - drain


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_pair_difference_against_single_devices(tmp_path, kind):
    # a first device of half the width needs the larger gate voltage
    size = mismatch.COEFFICIENT_SIZES[kind]
    deck = typical(mismatch.pair_deck(kind, size.width, size.length, 1, size.current))
    deck, count = re.subn(r"^(xm1 g1 g1 \S+ \S+ \S+) w=%gu" % size.width,
                          r"\1 w=%gu" % (size.width / 2), deck, flags=re.MULTILINE)
    assert count == 1
    difference = dict(spice.figures(spice.run(deck, str(tmp_path / "pair"))))["dv"]
    narrow = gate_voltage(kind, size.width / 2, tmp_path / "narrow")
    wide = gate_voltage(kind, size.width, tmp_path / "wide")
    assert difference > 0.01
    assert difference == pytest.approx(narrow - wide, rel=1e-3)


# -----------------------------------------------------------------------------
# Seeds
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["nmos", "rppd"])
def test_seed_fixes_the_draw(tmp_path, kind):
    size = mismatch.COEFFICIENT_SIZES[kind]
    first = mismatch.sample(kind, size.width, size.length, [5, 6], tmp_path / "first")
    again = mismatch.sample(kind, size.width, size.length, [5], tmp_path / "again")
    assert again[0] == first[0]
    assert first[0] != first[1]
    assert first[0] != 0


def test_seed_list_limits():
    assert mismatch.check_seeds([1, 2]) == [1, 2]
    for seeds in ([0], [1, 1], [2.0], [True]):
        with pytest.raises(SizingError):
            mismatch.check_seeds(seeds)


# -----------------------------------------------------------------------------
# Coefficients against the card
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_mos_pair_coefficient(measure, tmp_path, kind):
    hand = mos_hand(kind, gm_over_id(kind, tmp_path))
    result = measure(kind)
    assert result.count == len(SEEDS)
    assert result.unit == "mV um"
    assert abs(result.value - hand) <= band(hand, result.count)


def test_rppd_pair_coefficient(measure):
    hand = rppd_hand()
    result = measure("rppd")
    assert result.unit == "% um"
    assert abs(result.value - hand) <= band(hand, result.count)


def test_sigma_halves_at_four_times_the_area(measure):
    # The same seeds draw the same normal numbers at both sizes, so the ratio
    # lands far inside the statistical band.
    size = mismatch.COEFFICIENT_SIZES["nmos"]
    small = measure("nmos")
    large = measure("nmos", 2 * size.width, 2 * size.length)
    relative = math.sqrt(2) * BAND / math.sqrt(2 * (small.count - 1))
    assert abs(large.sigma / small.sigma / 0.5 - 1) <= relative


@pytest.mark.parametrize("kind, scale", [("nmos", 1e3), ("rppd", 100)])
def test_coefficient_units(monkeypatch, tmp_path, kind, scale):
    # sigma of (1, -1, 3) mV is 2 mV, times sqrt(W L) = 2 um
    monkeypatch.setattr(mismatch, "sample", lambda *args: [0.001, -0.001, 0.003])
    result = mismatch.coefficient(kind, [1, 2, 3], tmp_path, 4.0, 1.0)
    assert result.sigma == pytest.approx(0.002)
    assert result.value == pytest.approx(0.004 * scale)
    assert result.uncertainty == pytest.approx(0.004 * scale / 2)
    assert result.count == 3


# -----------------------------------------------------------------------------
# Standard deviation
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[1.0, 2.0, 4.0], [4.0, 2.0, 1.0]])
def test_deviation_in_both_orders(values):
    assert mismatch.deviation(values) == pytest.approx(math.sqrt(21) / 3)


def test_deviation_of_two_samples():
    assert mismatch.deviation([1.0, 3.0]) == pytest.approx(math.sqrt(2))


@pytest.mark.parametrize("values", [[], [1.0]])
def test_deviation_needs_two_samples(values):
    with pytest.raises(SizingError):
        mismatch.deviation(values)


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_figure_of_a_whole_output():
    assert mismatch.figure(outputs.WHOLE, "dv") == pytest.approx(-1.79567e-3)


@pytest.mark.parametrize("text", [outputs.NO_DV, outputs.TWICE])
def test_missing_or_repeated_figure_raises(text):
    with pytest.raises(SizingError):
        mismatch.figure(text, "dv")


def test_garbled_figure_raises():
    with pytest.raises(spice.SimulationError):
        mismatch.figure(outputs.GARBLED, "dv")


def test_sample_without_figure_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(mismatch.corners, "run_all",
                        lambda jobs, folder: {name: outputs.NO_DV for name, _ in jobs})
    with pytest.raises(SizingError):
        mismatch.sample("nmos", 4.0, 1.0, [1, 2], tmp_path)


def test_unknown_kind_raises(tmp_path):
    with pytest.raises(SizingError):
        mismatch.pair_deck("rppd", 4.0, 1.0, 1, 5e-6)
    with pytest.raises(SizingError):
        mismatch.sample("nfet", 4.0, 1.0, [1, 2], tmp_path)
    with pytest.raises(SizingError):
        mismatch.coefficient("nfet", [1, 2], tmp_path)


def test_current_limit():
    assert "ib1 0 g1 1e-09" in mismatch.pair_deck("nmos", 4.0, 1.0, 1, 1e-9)
    with pytest.raises(SizingError):
        mismatch.pair_deck("nmos", 4.0, 1.0, 1, 0.0)


def test_missing_kit_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError):
        mismatch.pair_deck("nmos", 4.0, 1.0, 1, 5e-6)
    with pytest.raises(kit.KitError):
        mismatch.rppd_pair_deck(1.0, 4.0, 1)
