# =============================================================================
# __main__.py : command line of the layout checks
# =============================================================================

import argparse
import sys

from .centroid import check_centroids
from .ring import check_rings


def centroid(args):
    return check_centroids(args.gds, args.groups, args.cell)


def ring(args):
    return check_rings(args.gds, args.rings, args.cell)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gmcells.verify")
    checks = parser.add_subparsers(dest="check", required=True)

    command = checks.add_parser("centroid", help="centroids of matched device groups")
    command.add_argument("gds")
    command.add_argument("groups")
    command.add_argument("--cell")
    command.set_defaults(run=centroid)

    command = checks.add_parser("ring", help="closure of tap rings and the gates inside")
    command.add_argument("gds")
    command.add_argument("rings")
    command.add_argument("--cell")
    command.set_defaults(run=ring)

    args = parser.parse_args(argv)
    result = args.run(args)
    for line in result.lines:
        print(line)
    return result.code


if __name__ == "__main__":
    sys.exit(main())
