# =============================================================================
# test_off_centroid.py : off_centroid fault caught by the centroid check
# =============================================================================

import json
import shutil
import subprocess
import sys

from conftest import ROOT
from gmcells import klayout_lvs

PATCH = ROOT / "tests" / "faults" / "off_centroid.patch"
CELL = "pair_n_abba"


def test_patch_says_it_is_a_test_bug():
    head = PATCH.read_text().splitlines()[:3]
    assert any("deliberate test bug" in line.lower() for line in head)


def test_patched_pair_is_clean_and_fails_only_the_centroid(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("cells", "gmcells", "signoff"):
        shutil.copytree(ROOT / folder, copy / folder)
    shutil.copy(ROOT / "Makefile", copy)
    subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=copy, check=True)

    subprocess.run(["make", "-s", "cells"], cwd=copy, check=True)
    gds = copy / "build" / "gds" / ("%s.gds" % CELL)
    cdl = copy / "build" / "cdl" / ("%s.cdl" % CELL)
    groups = copy / "build" / "json" / ("%s.json" % CELL)

    # signoff's own DRC and LVS of the patched copy; the project runs no DRC
    result = subprocess.run(["signoff", "run", "signoff/gmcells.toml", "--only", "drc,lvs"],
                            cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1].startswith("SIGNOFF PARTIAL")
    report = json.loads((copy / "build" / "signoff" / "gmcells" / "report.json").read_text())
    for check in ("drc", "lvs"):
        items = {item["name"]: item["status"] for item in report["checks"][check]["items"]}
        assert items[CELL] == "pass", report["checks"][check]

    ok, message = klayout_lvs.run(str(gds), str(cdl), str(tmp_path / "lvs"))
    assert ok, message

    result = subprocess.run([sys.executable, "-m", "gmcells.verify", "centroid",
                             str(gds), str(groups)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "centroid mismatch: %s.A vs %s.B" % (CELL, CELL) in result.stdout
