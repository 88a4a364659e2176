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


def four_bar_cdl(source, ring, directory):
    """The ring's one tap written as four bars, each with its own A and P."""
    x1, y1, x2, y2 = ring["outer"]
    width = ring["width"]
    bars = [(x2 - x1, width)] * 2 + [(width, y2 - y1 - 2 * width)] * 2
    lines = source.read_text().splitlines(keepends=True)
    taps = [index for index, line in enumerate(lines) if line.startswith("RT")]
    if len(taps) != 1:
        raise ValueError("%s holds %d tap cards, not one" % (source, len(taps)))
    words = lines[taps[0]].split()
    cards = ["RT%d %s %s %s A=%.10gp P=%.10gu\n" % (index + 1, words[1], words[2], words[3],
                                                   w * h, 2 * (w + h))
             for index, (w, h) in enumerate(bars)]
    lines[taps[0]:taps[0] + 1] = cards
    path = directory / ("bars_" + source.name)
    path.write_text("".join(lines))
    return path


def without_dummy(source, directory):
    """The CDL view with its last dummy (every terminal on one net) left out."""
    lines = source.read_text().splitlines(keepends=True)
    dummies = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0] not in "MRC" or words[0].startswith("RT"):
            continue
        terminals = words[1:4] if words[0][0] == "M" else words[1:3]
        if len(set(terminals)) == 1:
            dummies.append(index)
    if not dummies:
        raise ValueError("no dummy in %s" % source)
    del lines[dummies[-1]]
    path = directory / ("short_" + source.name)
    path.write_text("".join(lines))
    return path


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
