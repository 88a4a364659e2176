# =============================================================================
# test_gmr_amp_trim.py : trim search against every code of the schematic
# =============================================================================

import pytest

from conftest import GMR_BENCHES, gmr_models, gmr_netlist, gmr_run

# every code in one ngspice run, so that the search's run and this one share
# nothing but the schematic and the staircase
STEPPED = """* gmr_amp : gain at every trim code
.include fixture.inc
.control
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  .include staircase.inc
  echo "gain_$code = $&slope"
  destroy all
end
.endc
.end
"""


def run(deck, folder):
    return dict(gmr_run(deck, folder, gmr_netlist(), models=gmr_models()))


@pytest.fixture(scope="module")
def gains(tmp_path_factory):
    figures = run(STEPPED, tmp_path_factory.mktemp("stepped"))
    return [figures["gain_%d" % code] for code in range(16)]


def test_gain_rises_with_the_code(gains):
    assert all(upper > lower for lower, upper in zip(gains, gains[1:]))


def test_search_keeps_the_best_of_all_codes(gains, tmp_path):
    figures = run(GMR_BENCHES / "trim.sp", tmp_path)
    best = min(range(16), key=lambda code: (abs(gains[code] - 4.0), code))
    assert figures["trim_code"] == best
    assert figures["gain_vv"] == pytest.approx(gains[best], rel=1e-4)
