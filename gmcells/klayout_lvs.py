# =============================================================================
# klayout_lvs.py : kit's KLayout LVS run with a strict verdict
# =============================================================================

import argparse
import os
import shlex
import subprocess
import sys

from gmcells import kit

MATCH     = "INFO : Congratulations! Netlists match."
MISMATCH  = "ERROR : Netlists don't match"
NET_ONLY  = "Selected NET_ONLY option: true"


def deck():
    return kit.kit_path("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")


def layout_log(gds, run_dir):
    # The deck names its log after the GDS file up to the first dot, not after the cell
    return os.path.join(run_dir, os.path.basename(gds).split(".")[0] + ".log")


def verdict(log, cdl):
    if not os.path.isfile(log):
        return "no log"
    with open(log, errors="replace") as handle:
        lines = [line.rstrip() for line in handle]

    if any(line.endswith(NET_ONLY) for line in lines):
        return "extraction only"
    if not any(line.endswith("Netlist file: " + os.path.abspath(cdl)) for line in lines):
        return "log names another netlist"

    matches = sum(line.endswith(MATCH) for line in lines)
    mismatches = sum(line.endswith(MISMATCH) for line in lines)
    if matches and mismatches:
        return "both verdicts in log"
    if mismatches:
        return "netlists don't match"
    if matches != 1:
        return "no verdict in log" if not matches else "%d verdicts in log" % matches
    return None


def check_inputs(gds, cdl, run_dir):
    if not cdl or not cdl.strip():
        return "no cdl given"
    for kind, path in (("gds", gds), ("cdl", cdl)):
        if not os.path.isfile(path):
            return "missing %s %s" % (kind, path)
        if os.path.getsize(path) == 0:
            return "empty %s %s" % (kind, path)
        # The deck hands its switches to a shell without quotes
        if shlex.quote(os.path.abspath(path)) != os.path.abspath(path):
            return "%s path needs shell quoting" % kind
    with open(cdl, errors="replace") as handle:
        if not handle.read().strip():
            return "empty cdl %s" % cdl
    if shlex.quote(os.path.abspath(run_dir)) != os.path.abspath(run_dir):
        return "run dir path needs shell quoting"
    return None


def run(gds, cdl, run_dir, cell=None):
    gds, cdl, run_dir = str(gds or ""), str(cdl or ""), str(run_dir)
    name = cell or os.path.basename(gds).split(".")[0] or "?"

    def fail(reason):
        return False, "klayout lvs fail: %s: %s" % (name, reason)

    reason = check_inputs(gds, cdl, run_dir)
    if reason:
        return fail(reason)
    try:
        script = deck()
    except kit.KitError as error:
        return fail(str(error))

    # Run

    os.makedirs(run_dir, exist_ok=True)
    log = layout_log(gds, run_dir)

    # The deck appends to an existing log, so a stale verdict is removed first
    if os.path.exists(log):
        os.remove(log)

    command = [sys.executable, script, "--layout=" + os.path.abspath(gds),
               "--netlist=" + os.path.abspath(cdl),
               "--run_dir=" + os.path.abspath(run_dir), "--run_mode=deep"]
    if cell:
        command.append("--topcell=" + cell)
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        return fail(str(error))
    if done.returncode != 0:
        return fail("deck exit %d" % done.returncode)

    # Verdict

    reason = verdict(log, cdl)
    if reason:
        return fail(reason)
    return True, "klayout lvs match: %s" % name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gmcells.klayout_lvs")
    parser.add_argument("gds")
    parser.add_argument("cdl")
    parser.add_argument("run_dir")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)

    ok, message = run(args.gds, args.cdl, args.run_dir, args.cell)
    print(message)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
