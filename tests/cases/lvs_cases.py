# =============================================================================
# lvs_cases.py : altered CDL views and deck logs for LVS tests
# =============================================================================

import os
import re

# -----------------------------------------------------------------------------
# CDL views
# -----------------------------------------------------------------------------

def widened_cdl(source, directory):
    # A dummy has drain, gate and source on one net, so it is passed over
    lines = source.read_text().splitlines(keepends=True)
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0] not in "Mm" or len(set(words[1:4])) == 1:
            continue
        wider = re.sub(r"\bw=([0-9.]+)u\b",
                       lambda width: "w=%gu" % (float(width.group(1)) + 1), line)
        if wider == line:
            raise ValueError("no w= in %s: %s" % (source, line.strip()))
        lines[index] = wider
        path = directory / ("wide_" + source.name)
        path.write_text("".join(lines))
        return path
    raise ValueError("no active M card in %s" % source)


def empty_cdl(directory, text=""):
    path = directory / "empty.cdl"
    path.write_text(text)
    return path


# -----------------------------------------------------------------------------
# Deck logs
# -----------------------------------------------------------------------------

def deck_log(directory, cdl, verdicts, net_only=False):
    prefix = "Memory Usage (1K) : "
    lines = ["Selected NET_ONLY option: %s" % ("true" if net_only else "false"),
             "Netlist file: %s" % os.path.abspath(cdl)]
    lines += [{"match": "INFO : Congratulations! Netlists match.",
               "mismatch": "ERROR : Netlists don't match"}[verdict]
              for verdict in verdicts]
    path = directory / "cell.log"
    path.write_text("".join(prefix + line + "\n" for line in lines))
    return path
