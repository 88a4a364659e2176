# =============================================================================
# test_off_centroid.py : off_centroid fault caught by the centroid check
# =============================================================================

import subprocess
import sys

from conftest import ROOT, patched_copy, signoff_items
from gmcells import klayout_lvs

PATCH = ROOT / "tests" / "faults" / "off_centroid.patch"
CELL = "pair_n_abba"


def test_patch_says_it_is_a_test_bug():
    head = PATCH.read_text().splitlines()[:3]
    assert any("deliberate test bug" in line.lower() for line in head)


def test_patched_pair_is_clean_and_fails_only_the_centroid(tmp_path):
    copy = patched_copy(PATCH, tmp_path)
    gds = copy / "build" / "gds" / ("%s.gds" % CELL)
    cdl = copy / "build" / "cdl" / ("%s.cdl" % CELL)
    groups = copy / "build" / "json" / ("%s.json" % CELL)

    # signoff's own DRC and LVS of the patched copy; the project runs no DRC
    for check, items in signoff_items(copy, ("drc", "lvs")).items():
        assert items[CELL] == "pass", (check, items)

    ok, message = klayout_lvs.run(str(gds), str(cdl), str(tmp_path / "lvs"))
    assert ok, message

    result = subprocess.run([sys.executable, "-m", "gmcells.verify", "centroid",
                             str(gds), str(groups)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "centroid mismatch: %s.A vs %s.B" % (CELL, CELL) in result.stdout
