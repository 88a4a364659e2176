# =============================================================================
# test_gmr_amp_startup.py : start-up bench with and without the start-up branch
# =============================================================================

import re

import pytest

from conftest import GMR_BENCHES, gmr_models, gmr_netlist, gmr_run

FAILED  = 1e6       # ns, what the bench prints when the core has not started


def run(netlist, folder):
    return dict(gmr_run(GMR_BENCHES / "startup.sp", folder, netlist, models=gmr_models()))


@pytest.fixture(scope="module")
def netlist():
    return gmr_netlist()


def test_core_starts_and_settles_at_the_running_point(netlist, tmp_path):
    figures = run(netlist, tmp_path)
    assert figures["t_start_ns"] < 1000
    assert figures["ib_ratio_to_running"] == pytest.approx(1.0, abs=0.01)
    assert 0.5 < figures["ib_ratio_to_design"] < 2.0


def test_core_without_its_start_up_branch_fails(netlist, tmp_path):
    # deliberate test bug: the device that pulls PB down at power-up is left
    # out of a copy of the netlist, so the core can rest with no current
    copy, count = re.subn(r"(?m)^XMU2 .*\n", "", netlist)
    assert count == 1
    figures = run(copy, tmp_path)
    assert figures["t_start_ns"] == FAILED

    # the operating point still finds the running core, so it is the
    # comparison with it that fails the ramp
    assert figures["ib_ratio_to_running"] < 0.5
