# =============================================================================
# test_gmr_amp_offset.py : offset bench on the schematic against Pelgrom
# =============================================================================

import statistics
from concurrent import futures

import pytest

from conftest import GMR_BENCHES, gmr_models, gmr_netlist, gmr_run
from gmcells.sizing import circuit, study

SEEDS   = range(101, 113)

# pair coefficients of "gmr_amp: sizing study" section 5, mV um and % um
COEFFICIENTS = {"nmos": 5.56, "pmos": 3.32, "rppd": 2.73}

# the drawn sizes (doc/attempts.rst section 1.2), and the operating point that
# the study's sum reads: VOV0 of the headroom run at tt, 27 C, 1.2 V, the
# legs' gm/ID by hand, and the load drop of A VOV0 / 4
SIZES = circuit.Sizes(squarer_l=1.0, squarer_w=43.56, follower_w=10.89, shunt_w=43.56,
                      core_l=1.0, core_w=1.578, ratio=4, cascode=8, shift=4)
OVERDRIVE = 0.182
LEG_GM_ID = 10.0
DROP = 4.0 * OVERDRIVE / 4


def sample(seed, folder, netlist):
    models = [".option seed=%d" % seed] + gmr_models(mismatch=True)
    return dict(gmr_run(GMR_BENCHES / "offset.sp", folder, netlist, models=models))["vos_mv"]


def pelgrom_sigma():
    key = circuit.Condition(27, 1.2, circuit.NOMINAL_CODE).key
    result = study.Corner("tt", circuit.NOMINAL_CODE, [], {
        "ov_" + key: OVERDRIVE, "gml_" + key: LEG_GM_ID, "outrest_" + key: 1.2 - DROP})
    return study.offset_sigma(study.pelgrom(SIZES, result, COEFFICIENTS))


def test_pelgrom_sum_by_hand():
    # squarer pair 0.842, follower pair 1.685, legs 0.337, loads 0.311 mV
    assert 1e3 * pelgrom_sigma() == pytest.approx(1.939, abs=0.01)


def test_offset_sigma_against_the_pelgrom_sum(tmp_path):
    netlist = gmr_netlist()
    folders = [tmp_path / str(seed) for seed in SEEDS]
    for folder in folders:
        folder.mkdir()
    with futures.ThreadPoolExecutor(4) as pool:
        offsets = list(pool.map(sample, SEEDS, folders, [netlist] * len(folders)))
    sigma = statistics.stdev(offsets)
    assert 0.5 < sigma / (1e3 * pelgrom_sigma()) < 2.0, (sigma, offsets)
