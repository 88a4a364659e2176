# =============================================================================
# test_gmr_amp_study.py : sizing study held to the gmr_amp schematic
# =============================================================================

import math

import pytest

from conftest import GMR_BENCHES, gmr_models, gmr_netlist, gmr_run
from gmcells.sizing import circuit, corners

TEMPERATURES = (-20, 27, 100)
CODE = circuit.NOMINAL_CODE
VCM = 0.717
AGREEMENT = 0.10
LOAD = 200e-15
TURN_ON = 0.3          # ns, the plan's budget

# the drawn sizes, doc/attempts.rst section 1.2
SIZES = circuit.Sizes(squarer_l=1.0, squarer_w=43.56, follower_w=10.89, shunt_w=43.56,
                      core_l=1.0, core_w=1.578, ratio=4, cascode=8, shift=4)

# the schematic at code 8 and 1.2 V, one staircase a temperature, with the
# squarer, its load and the follower read at 0 mV, the staircase's middle
SCHEMATIC = """* gmr_amp : gain and operating point over temperature
.include fixture.inc
.control
set point = 0
foreach celsius %s
  reset
  option temp = $celsius
  .include staircase.inc
  echo "gain_$point = $&slope"
  destroy all
  reset
  option temp = $celsius
  save v(outp) @n.xdut.xmb.nsg13_lv_nmos[ids] @n.xdut.xmb.nsg13_lv_nmos[gm]
  save @n.xdut.xmfp.nsg13_lv_nmos[ids]
  tran 50p 62n 0 100p
  meas tran ids find @n.xdut.xmb.nsg13_lv_nmos[ids] at=41.95n
  meas tran gm find @n.xdut.xmb.nsg13_lv_nmos[gm] at=41.95n
  meas tran ib find @n.xdut.xmfp.nsg13_lv_nmos[ids] at=41.95n
  meas tran out find v(outp) at=41.95n
  echo "ids_$point = $&ids"
  echo "gm_$point = $&gm"
  echo "ib_$point = $&ib"
  echo "rl_$point = $&out"
  destroy all
  let next = $point + 1
  set point = $&next
end
.endc
.end
"""


def constant_current(gm, ids, reference):
    """gm moved to the reference current by the square law."""
    return gm * (reference / ids) ** 0.5


def coefficients(gain, gm, ids, ib, rl):
    """Gain at 27 C and the changes from -20 to 100 C, each a dict by temp."""
    hot, cold = max(TEMPERATURES), min(TEMPERATURES)
    held = {temp: constant_current(gm[temp], ids[temp], ids[27]) for temp in TEMPERATURES}
    change = lambda values: values[hot] / values[cold] - 1
    return {"gain": gain[27], "gain_tc": change(gain), "gm_tc": change(held),
            "rl_tc": change(rl), "ib_tc": change(ib),
            "open_tc": (1 + change(held)) * (1 + change(rl)) - 1}


@pytest.fixture(scope="module")
def predicted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("study")
    conditions = [circuit.Condition(temp, 1.2, CODE, True, True) for temp in TEMPERATURES]
    deck = circuit.deck(SIZES, corners.corner("tt"), conditions, VCM)
    output = corners.run_all([("points", deck)], folder)["points"]
    names = ["%s_%s" % (name, condition.key) for condition in conditions
             for name in ("gain", "gm", "ov", "ib", "ia", "outrest", "cout")]
    figures = corners.read(output, names)
    at = lambda name: {c.temp: figures["%s_%s" % (name, c.key)] for c in conditions}
    gm, ov = at("gm"), at("ov")
    ids = {temp: ov[temp] * gm[temp] / 2 for temp in TEMPERATURES}
    rl = {temp: (1.2 - at("outrest")[temp]) / at("ia")[temp] for temp in TEMPERATURES}
    found = coefficients(at("gain"), gm, ids, at("ib"), rl)
    found["pole_ns"] = 1e9 * math.log(250) * rl[27] * (LOAD + at("cout")[27])
    return found


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    deck = SCHEMATIC % " ".join("%g" % temp for temp in TEMPERATURES)
    figures = dict(gmr_run(deck, tmp_path_factory.mktemp("schematic"), gmr_netlist(),
                           models=gmr_models()))
    at = lambda name: {temp: figures["%s_%d" % (name, point)]
                       for point, temp in enumerate(TEMPERATURES)}
    rl = {temp: (1.2 - value) / at("ids")[temp] for temp, value in at("rl").items()}
    return coefficients(at("gain"), at("gm"), at("ids"), at("ib"), rl)


# a listed miss: the study's bias current rises 75.5 % from -20 to 100 C and
# the schematic's 89.6 %, 16 % apart (signoff/pending, release:study:sizing)
BIAS_MISS = pytest.mark.xfail(strict=True, reason="bias current TC of the study 16 % off")


@pytest.mark.parametrize("name", ["gain", "gm_tc", "rl_tc",
                                  pytest.param("ib_tc", marks=BIAS_MISS)])
def test_study_agrees_with_the_schematic(predicted, simulated, name):
    assert abs(predicted[name] - simulated[name]) <= AGREEMENT * abs(simulated[name]), \
        (predicted, simulated)


def test_compensated_gain_tc_against_the_uncompensated_one(predicted, simulated):
    error = abs(predicted["gain_tc"] - simulated["gain_tc"])
    assert error <= AGREEMENT * abs(simulated["open_tc"]), (predicted, simulated)


# -----------------------------------------------------------------------------
# Settling against the output pole
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def single_edges(tmp_path_factory):
    figures = gmr_run(GMR_BENCHES / "settling.sp", tmp_path_factory.mktemp("settling"),
                      gmr_netlist(), models=gmr_models())
    values = [value for name, value in figures if name == "t_settle_ns"]
    assert len(values) == 12
    return values[:2]


def test_settling_is_no_faster_than_the_output_pole(predicted, single_edges):
    # 0.4 % of a step is left after ln(250) time constants of RL x CL, with
    # RL and the output's own capacitance from the study's operating point
    assert min(single_edges) >= predicted["pole_ns"], (single_edges, predicted["pole_ns"])


# a listed miss: the single edges at tt take about 3 times the output pole
# and the turn-on budget (signoff/pending, gmr_amp:spec:settling)
@pytest.mark.xfail(strict=True, reason="settling set by more than the output pole")
def test_settling_within_twice_the_output_pole_and_turn_on(predicted, single_edges):
    assert max(single_edges) <= 2 * (predicted["pole_ns"] + TURN_ON)
