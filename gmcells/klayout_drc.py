# =============================================================================
# klayout_drc.py : kit's KLayout DRC run with a strict verdict
# =============================================================================

import glob
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

from gmcells import kit


def run(gds, run_dir, cell=None, parts=2):
    """Runs the kit's deck on one GDS; ok only on a report that holds no item."""
    if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        return False, "no GDS file %s" % gds
    try:
        deck = kit.kit_path("libs.tech", "klayout", "tech", "drc", "run_drc.py")
    except kit.KitError as error:
        return False, str(error)
    os.makedirs(run_dir, exist_ok=True)
    command = [sys.executable, deck, "--path=%s" % gds, "--run_dir=%s" % run_dir,
               "--mp=%d" % parts, "--no_density"]
    if cell:
        command.append("--topcell=%s" % cell)
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(run_dir, "run_drc.out"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    # the deck exits 1 on violations too, so the report decides
    reports = glob.glob(os.path.join(run_dir, "*_full.lyrdb"))
    if len(reports) != 1:
        return False, "run_drc.py exited %d with %d full reports" % (result.returncode,
                                                                  len(reports))
    try:
        root = ElementTree.parse(reports[0]).getroot()
    except ElementTree.ParseError as error:
        return False, "report unreadable: %s" % error
    if root.find("categories") is None or root.find("items") is None:
        return False, "report has no categories or items section"
    items = root.find("items").findall("item")
    if items:
        rules = sorted({item.findtext("category", "").strip("'") for item in items})
        return False, "%d violations: %s" % (len(items), ", ".join(rules))
    if result.returncode != 0:
        return False, "run_drc.py exited %d with an empty report" % result.returncode
    return True, "no violation"


def main(arguments):
    if len(arguments) not in (2, 3):
        print("usage: python3 -m gmcells.klayout_drc GDS RUN_DIR [CELL]")
        return 2
    ok, message = run(*arguments)
    print("klayout drc %s: %s: %s" % ("pass" if ok else "fail",
                                       os.path.basename(arguments[0]), message))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
