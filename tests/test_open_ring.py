# =============================================================================
# test_open_ring.py : open_ring fault caught by the ring check
# =============================================================================

import subprocess
import sys

from conftest import ROOT, make_list, patched_copy, signoff_items

PATCH = ROOT / "tests" / "faults" / "open_ring.patch"


def test_patch_says_it_is_a_test_bug():
    head = PATCH.read_text().splitlines()[:3]
    assert any("deliberate test bug" in line.lower() for line in head)


def test_open_rings_are_clean_and_fail_only_the_ring_check(tmp_path):
    copy = patched_copy(PATCH, tmp_path)
    cells = make_list("print-cells", copy)

    # signoff's own DRC and LVS of the patched copy, where taps are wires
    for check, items in signoff_items(copy, ("drc", "lvs")).items():
        assert items == {cell: "pass" for cell in cells}, (check, items)

    for cell in cells:
        gds = copy / "build" / "gds" / ("%s.gds" % cell)
        rings = copy / "build" / "json" / ("%s.json" % cell)
        result = subprocess.run([sys.executable, "-m", "gmcells.verify", "ring",
                                 str(gds), str(rings)], cwd=ROOT,
                                capture_output=True, text=True)
        assert result.returncode == 1
        assert result.stdout.startswith("ring open: %s.ring: Activ is 1 polygons with 0 holes\n"
                                        % cell)

    result = subprocess.run(["make", "-s", "verify", "PYTHON=" + sys.executable], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "ring open: " in result.stdout
