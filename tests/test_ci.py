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
    script = 'SIGNOFF_TIMEOUT=45m; source .ci/judge; judge %d "%s"' % (status, log)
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
                            env=dict(os.environ, PATH=path), timeout=60)
    assert result.returncode != 0
    assert "signoff is not on PATH" in result.stderr
