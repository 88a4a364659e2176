# =============================================================================
# test_views.py : SPICE view against the CDL view, card by card
# =============================================================================

import re

import pytest

from conftest import make_list
from gmcells import netlist
from gmcells.netlist import Device

CELLS = make_list("print-cells")
PARAMETER = re.compile(r"^(\w+)=(\S+)$")


class ViewError(ValueError):
    pass


def parameters(words, card):
    found = {}
    for word in words:
        match = PARAMETER.match(word)
        if not match:
            raise ViewError("cannot read %r in %r" % (word, card))
        found[match.group(1)] = match.group(2)
    return found


def spice_cards(text):
    """Device name to (model, pins, parameters) of a SPICE view."""
    cards = {}
    for card in body(text):
        words = card.split()
        if words[0][0] != "X":
            raise ViewError("SPICE card is no subcircuit call: %r" % card)
        model = next((index for index, word in enumerate(words) if "=" in word), len(words)) - 1
        cards[words[0][1:]] = (words[model], words[1:model],
                               parameters(words[model + 1:], card))
    return cards


def cdl_cards(text):
    """The same for a CDL view, with rppd's body moved back among the pins."""
    cards = {}
    for card in body(text):
        words = card.split()
        letter, name = words[0][0], words[0][1:]
        if letter == "R" and any(word.startswith("$SUB=") for word in words):
            sub = next(word for word in words if word.startswith("$SUB="))[5:]
            model = next(word for word in words if word.startswith("$["))[2:-1]
            rest = [word for word in words[4:] if not word.startswith("$")]
            cards[name] = (model, words[1:3] + [sub], parameters(rest, card))
        elif letter in "MRC":
            model = next((index for index, word in enumerate(words) if "=" in word),
                         len(words)) - 1
            cards[name] = (words[model], words[1:model], parameters(words[model + 1:], card))
        else:
            raise ViewError("unknown CDL card %r" % card)
    return cards


def body(text):
    lines = [line.strip() for line in text.splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]
    if not lines or not lines[0].startswith(".subckt") or not lines[-1].startswith(".ends"):
        raise ViewError("view is not one subcircuit")
    return lines[1:-1]


def compare(spice, cdl):
    """Differences between the two views, one line each."""
    spice, cdl = spice_cards(spice), cdl_cards(cdl)
    lines = ["only in one view: %s" % name for name in sorted(set(spice) ^ set(cdl))]
    for name in sorted(set(spice) & set(cdl)):
        model, pins, values = spice[name]
        other_model, other_pins, other_values = cdl[name]
        if (model, pins) != (other_model, other_pins):
            lines.append("%s: %s %s against %s %s" % (name, model, pins, other_model,
                                                       other_pins))
            continue

        # a tap's SPICE card carries the resistance of its CDL area and perimeter
        if "A" in other_values:
            tap = Device(name, model, pins, {"A": other_values["A"].rstrip("p"),
                                             "P": other_values["P"].rstrip("u")}, kind="tap")
            if float(values.get("R", "nan")) != pytest.approx(netlist.tap_resistance(tap),
                                                              rel=1e-5):
                lines.append("%s: R=%s for A=%s P=%s" % (name, values.get("R"),
                                                         other_values["A"], other_values["P"]))
            continue
        if values != other_values:
            lines.append("%s: %s against %s" % (name, values, other_values))
    return lines


# -----------------------------------------------------------------------------
# Built cells
# -----------------------------------------------------------------------------

def test_cells_listed():
    assert CELLS


@pytest.mark.parametrize("cell", CELLS)
def test_spice_view_equals_cdl_view(built, cell):
    spice = built("spice", cell).read_text()
    cdl = built("cdl", cell).read_text()
    assert compare(spice, cdl) == []
    assert len(spice_cards(spice)) > 1


# -----------------------------------------------------------------------------
# Altered views
# -----------------------------------------------------------------------------

SPICE = """* cell
.subckt cell A B T VSS
X1 A B sub! rppd w=0.5u l=2u b=0 m=1
X2 T VSS cap_cmim w=5u l=5u m=1
X3 A T B sub! sg13_lv_nmos w=1u l=0.5u ng=2 m=1
XT1 VSS sub! ptap1 R=98.9899
.ends cell
"""
CDL = """* cell
.subckt cell A B T VSS
R1 A B 1167.67 $SUB=sub! $[rppd] w=0.5u l=2u b=0 m=1
C2 T VSS cap_cmim w=5u l=5u m=1
M3 A T B sub! sg13_lv_nmos w=1u l=0.5u ng=2 m=1
RT1 VSS sub! ptap1 A=2.34p P=7.56u
.ends cell
"""


def test_equal_views_agree():
    assert compare(SPICE, CDL) == []


@pytest.mark.parametrize("old, new, line", [
    ("l=2u b=0", "l=1u b=0", "1: {'w': '0.5u', 'l': '1u', 'b': '0', 'm': '1'} against "
                             "{'w': '0.5u', 'l': '2u', 'b': '0', 'm': '1'}"),
    ("X2 T VSS", "X2 VSS T", "2: cap_cmim ['VSS', 'T'] against cap_cmim ['T', 'VSS']"),
    ("R=98.9899", "R=97", "T1: R=97 for A=2.34p P=7.56u"),
    ("X3 A T B sub! sg13_lv_nmos w=1u l=0.5u ng=2 m=1\n", "", "only in one view: 3"),
])
def test_one_difference_is_named(old, new, line):
    assert compare(SPICE.replace(old, new), CDL) == [line]


@pytest.mark.parametrize("spice, cdl", [
    (SPICE.replace(".ends cell\n", ""), CDL),
    (SPICE, CDL.replace("C2 T", "Q2 T")),
    (SPICE.replace("m=1\nXT1", "m 1\nXT1"), CDL),
    ("", CDL),
])
def test_garbled_view_fails(spice, cdl):
    with pytest.raises(ViewError):
        compare(spice, cdl)
