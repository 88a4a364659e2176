# =============================================================================
# __main__.py : runs the sizing study and writes its report
# =============================================================================

import argparse
import pathlib
import sys

from gmcells import kit, spice
from gmcells.sizing import corners, report


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m gmcells.sizing")
    parser.add_argument("--reduced", action="store_true",
                        help="one candidate, fewer seeds and device tables")
    parser.add_argument("--folder", default="build/sizing", help="run folders")
    parser.add_argument("--out", default="doc/sizing.rst", help="report to write")
    options = parser.parse_args(arguments)

    try:
        study = report.run(pathlib.Path(options.folder), reduced=options.reduced)
    except (corners.SizingError, kit.KitError, spice.SimulationError) as error:
        print("sizing: %s" % error, file=sys.stderr)
        return 1
    command = "make sizing-reduced" if options.reduced else "make sizing"
    text = report.write(study, command)
    pathlib.Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(options.out).write_text(text)
    best = study.best
    print("sizing: %d candidates, %d ngspice runs, the pick fails %d of %d conditions, "
          "shortfall %.2f, smallest margin %.2f (%s)"
          % (len(study.found) + len(study.fallback) + len(study.failed), study.runs,
             len(best.failing), len(best.rows), best.shortfall, best.margin,
             report.smallest_margin_name(best)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
