# =============================================================================
# test_gmr_amp_schematic.py : netlist views of the gmr_amp schematic
# =============================================================================

import re

import pytest

from conftest import ROOT

BUILD = ROOT / "build" / "gmr_amp"
PORTS = "VDD VSS INP INN OUTP OUTN CLK TRIM3 TRIM2 TRIM1 TRIM0".split()
KIT   = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
FINGER = 5.0        # um, widest single finger the PSP model holds its current in


def cards(text):
    """Device cards of the gmr_amp subcircuit, continuation lines joined."""
    lines, inside = [], False
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        if re.match(r"^\.subckt gmr_amp\b", line, re.I):
            inside = True
        elif re.match(r"^\.ends\b", line, re.I):
            inside = False
        elif inside and line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    if not lines:
        raise ValueError("no gmr_amp subcircuit with devices")
    return lines


def model(card):
    """The kit model of a card, or None for anything that is not one."""
    words = card.split()
    names = [word.strip("$[]") for word in words if word.strip("$[]") in KIT]
    return names[0] if len(names) == 1 else None


def ideal(text):
    return [card for card in cards(text) if model(card) is None]


def microns(value):
    scale = {"u": 1.0, "n": 1e-3, "e-6": 1.0}
    match = re.match(r"^([0-9.]+)(u|n|e-6)$", value)
    if not match:
        raise ValueError("width %r is not in um" % value)
    return float(match.group(1)) * scale[match.group(2)]


def fingers(card):
    params = dict(word.split("=", 1) for word in card.split() if "=" in word)
    return microns(params["w"]) / int(params["ng"])


@pytest.fixture(scope="module")
def views():
    missing = [path for path in (BUILD / "gmr_amp.spice", BUILD / "gmr_amp.cdl") if not path.is_file()]
    if missing:
        pytest.fail("%s missing: run make block first" % ", ".join(map(str, missing)))
    return (BUILD / "gmr_amp.spice").read_text(), (BUILD / "gmr_amp.cdl").read_text()


def test_ports_in_the_order_of_the_plan(views):
    for text in views:
        header = next(line for line in text.splitlines() if line.startswith(".subckt"))
        assert header.split()[2:] == PORTS


def test_every_device_is_a_kit_device(views):
    for text in views:
        assert ideal(text) == []


def test_views_hold_the_same_devices_on_the_same_nets(views):
    spice, cdl = (cards(text) for text in views)
    assert len(spice) == len(cdl)
    for first, second in zip(spice, cdl):
        # XM1 / MM1, XR1 / RR1, XC1 / CC1: the name after the prefix letter
        assert first.split()[0][1:] == second.split()[0][1:]
        nets = len(first.split()) - len([w for w in first.split() if "=" in w]) - 2
        if model(first) in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"):
            assert first.split()[1:nets + 1] == second.split()[1:nets + 1]
        else:
            assert first.split()[1:3] == second.split()[1:3]


def test_no_finger_wider_than_5_um(views):
    for card in cards(views[0]):
        if model(card) in ("sg13_lv_nmos", "sg13_lv_pmos"):
            assert fingers(card) <= FINGER, card


# -----------------------------------------------------------------------------
# The checks above against planted netlists
# -----------------------------------------------------------------------------

GOOD = """.subckt gmr_amp VDD VSS
XM1 A B VSS VSS sg13_lv_nmos w=10u l=1u ng=2 m=1
XR1 A B VSS rppd w=2e-6 l=4e-6 m=1 b=0
+ 
XC1 A B cap_cmim w=16e-6 l=16e-6 m=1
.ends
"""


@pytest.mark.parametrize("line", ["V1 A VSS 1.2", "E1 A VSS B VSS 2", "C9 A VSS 1p",
                                  "XM9 A B VSS VSS nfet_ideal w=1u l=1u ng=1 m=1"])
def test_an_ideal_element_is_found(line):
    assert ideal(GOOD) == []
    assert ideal(GOOD.replace(".ends", line + "\n.ends")) == [line]


def test_finger_limit_both_sides():
    assert fingers("XM1 A B C D sg13_lv_nmos w=10u l=1u ng=2 m=1") == 5.0
    assert fingers("XM1 A B C D sg13_lv_nmos w=10.02u l=1u ng=2 m=1") > FINGER


@pytest.mark.parametrize("text", ["", "* nothing\n", ".subckt other A\nXM1 A B C D sg13_lv_nmos w=1u\n.ends\n"])
def test_netlist_without_the_block_fails(text):
    with pytest.raises(ValueError):
        cards(text)


def test_garbled_width_fails():
    with pytest.raises(ValueError):
        fingers("XM1 A B C D sg13_lv_nmos w=ten l=1u ng=2 m=1")
