# =============================================================================
# test_off_centroid.py : off_centroid fault caught by the centroid check
# =============================================================================

import os
import shutil
import subprocess
import sys

from conftest import ROOT
from gmcells import kit, klayout_drc, klayout_lvs

PATCH = ROOT / "tests" / "faults" / "off_centroid.patch"
CELL = "pair_n_abba"


def test_patch_says_it_is_a_test_bug():
    head = PATCH.read_text().splitlines()[:3]
    assert any("deliberate test bug" in line.lower() for line in head)


def test_patched_pair_is_clean_and_fails_only_the_centroid(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("cells", "gmcells"):
        shutil.copytree(ROOT / folder, copy / folder)
    subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=copy, check=True)

    environment = dict(os.environ, KLAYOUT_PATH=kit.klayout_dir(),
                       KLAYOUT_PYTHONPATH=str(copy))
    subprocess.run(["klayout", "-zz", "-rd", "out=build", "-r", "cells/%s.py" % CELL],
                   cwd=copy, env=environment, check=True)
    gds = copy / "build" / "gds" / ("%s.gds" % CELL)
    cdl = copy / "build" / "cdl" / ("%s.cdl" % CELL)
    groups = copy / "build" / "json" / ("%s.json" % CELL)

    ok, message = klayout_drc.run(str(gds), str(tmp_path / "drc"))
    assert ok, message
    ok, message = klayout_lvs.run(str(gds), str(cdl), str(tmp_path / "lvs"))
    assert ok, message

    result = subprocess.run([sys.executable, "-m", "gmcells.verify", "centroid",
                             str(gds), str(groups)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "centroid mismatch: %s.A vs %s.B" % (CELL, CELL) in result.stdout
