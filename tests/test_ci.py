# =============================================================================
# test_ci.py : CI verdict on signoff runs and a missing signoff
# =============================================================================

import os
import shutil
import subprocess

import pytest

from conftest import ROOT


def judge(tmp_path, status, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    script = 'source .ci/judge; judge %d "%s"' % (status, log)
    return subprocess.run(["bash", "-c", script], cwd=ROOT,
                          capture_output=True, text=True).returncode


@pytest.mark.parametrize("status, text, code", [
    (0, "drc ...\nSIGNOFF PASS gmcells (signed off)\n", 0),
    (0, "drc ...\nSIGNOFF OPEN gmcells (not signed off)\n", 0),
    (1, "drc ...\nSIGNOFF FAIL gmcells (not signed off)\n", 1),
    (0, "drc ...\nSIGNOFF PARTIAL gmcells\n", 1),
    (0, "SIGNOFF OPEN gmcells\nTraceback (most recent call last)\n", 1),
    (1, "SIGNOFF OPEN gmcells\n", 1),
    (124, "drc ...\n", 1),
    (127, "signoff: command not found\n", 1),
    (139, "SIGNOFF PASS gmcells\n", 1),
    (0, "", 1),
])
def test_judge_accepts_only_pass_or_open_on_exit_zero(tmp_path, status, text, code):
    assert judge(tmp_path, status, text) == code


def test_ci_fails_without_signoff(tmp_path):
    where = os.path.dirname(shutil.which("signoff"))
    path = os.pathsep.join(part for part in os.environ["PATH"].split(os.pathsep)
                           if os.path.realpath(part) != os.path.realpath(where))
    assert shutil.which("signoff", path=path) is None
    result = subprocess.run(["bash", ".ci/run"], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, PATH=path))
    assert result.returncode != 0
    assert "signoff is not on PATH" in result.stderr


def test_whole_run_stops_at_its_budget(tmp_path):
    # A copy of the script meets a Python that hangs while the venv is made,
    # so only the budget can end the run
    shutil.copytree(ROOT / ".ci", tmp_path / ".ci")
    python = tmp_path / "hanging_python"
    python.write_text("#!/bin/sh\nexec sleep 300\n")
    python.chmod(0o755)
    environment = {key: value for key, value in os.environ.items()
                   if key != "CI_WITHIN_BUDGET"}
    environment.update(CI_BUDGET="3", PYTHON_EXE=str(python))
    result = subprocess.run(["bash", ".ci/run"], cwd=tmp_path, capture_output=True,
                            text=True, env=environment)
    assert result.returncode == 1
    assert "ci: the whole run passed its budget of 3 s" in result.stderr
    assert "==== Python environment ====" in result.stdout
    assert not (tmp_path / "build" / "venv").exists()
