# =============================================================================
# test_spice.py : iteration counts of every ngspice run
# =============================================================================

import re

import pytest

from gmcells import spice

DECK = """* divider with options printed
v1 a 0 1.2
r1 a b 1k
r2 b 0 3k
.control
op
print v(b)
option
.endc
.end
"""


def test_title_line_stays_first():
    lines = spice.limited(DECK).splitlines()
    assert lines[0] == "* divider with options printed"
    assert lines[1].startswith(".options itl1=")


def test_run_holds_the_counts(tmp_path):
    output = spice.run(DECK, str(tmp_path))
    assert float(re.search(r"v\(b\)\s*=\s*(\S+)", output).group(1)) == pytest.approx(0.9)
    for name, count in spice.LIMITS.items():
        match = re.search(r"^%s( \([^)]*\))? = (\d+)$" % name, output, re.MULTILINE)
        assert match, "%s not printed" % name
        assert int(match.group(2)) == count


def test_deck_of_its_own_count_wins(tmp_path):
    deck = DECK.replace("v1 a 0 1.2", "v1 a 0 1.2\n.options itl4=40")
    output = spice.run(deck, str(tmp_path))
    assert re.search(r"^itl4 \([^)]*\) = 40$", output, re.MULTILINE)
