# =============================================================================
# test_devices.py : PCell parameter checks, kit files and netlist views
# =============================================================================

import pytest

from gmcells import devices, kit, netlist
from gmcells.netlist import Device


# -----------------------------------------------------------------------------
# MOS parameters
# -----------------------------------------------------------------------------

def test_narrow_finger_must_sit_on_10_nm():
    devices.check("nmos", {"w": "0.26u", "l": "0.13u", "ng": "1"})
    with pytest.raises(devices.ParameterError, match="multiple of 10 nm"):
        devices.check("nmos", {"w": "0.255u", "l": "0.13u", "ng": "1"})


def test_finger_width_is_total_over_gates():
    devices.check("pmos", {"w": "0.5u", "l": "0.13u", "ng": "2"})
    with pytest.raises(devices.ParameterError, match="w/ng"):
        devices.check("pmos", {"w": "0.51u", "l": "0.13u", "ng": "2"})


def test_wide_finger_needs_only_the_grid():
    devices.check("nmos", {"w": "0.305u", "l": "0.13u", "ng": "1"})


@pytest.mark.parametrize("kind, params, message", [
    ("nmos", {"w": "1u", "l": "0.125u", "ng": "1"}, "l=0.125u"),
    ("nmos", {"w": "0.14u", "l": "0.13u", "ng": "1"}, "below"),
    ("nmos", {"w": "10.01u", "l": "0.13u", "ng": "1"}, "above"),
    ("nmos", {"w": "2 um", "l": "0.13u", "ng": "1"}, "cannot read"),
    ("nmos", {"w": "2u", "l": "0.13u", "ng": "two"}, "ng"),
    ("nmos", {"w": "2u", "ng": "1"}, "parameter l missing"),
    ("rfnmos", {"w": "2u"}, "no checks"),
])
def test_out_of_range_or_garbled_parameters_fail(kind, params, message):
    with pytest.raises(devices.ParameterError, match=message):
        devices.check(kind, params)


# -----------------------------------------------------------------------------
# Taps
# -----------------------------------------------------------------------------

def test_well_tap_must_be_1_um_wide():
    devices.check("ntap1", {"w": "1u", "l": "3u"})
    with pytest.raises(devices.ParameterError, match="ntap1: w=0.99u"):
        devices.check("ntap1", {"w": "0.99u", "l": "3u"})


def test_substrate_tap_minimum():
    devices.check("ptap1", {"w": "0.78u", "l": "3u"})
    with pytest.raises(devices.ParameterError, match="at least"):
        devices.check("ptap1", {"w": "0.775u", "l": "3u"})


# -----------------------------------------------------------------------------
# Passive devices
# -----------------------------------------------------------------------------

def test_rppd_minimum_and_bends():
    devices.check("rppd", {"w": "0.5u", "l": "0.5u", "b": "0"})
    with pytest.raises(devices.ParameterError, match="w=0.49u"):
        devices.check("rppd", {"w": "0.49u", "l": "2u"})
    with pytest.raises(devices.ParameterError, match="l=0.495u"):
        devices.check("rppd", {"w": "0.5u", "l": "0.495u"})
    with pytest.raises(devices.ParameterError, match="b=1"):
        devices.check("rppd", {"w": "0.5u", "l": "2u", "b": "1"})


def test_cmim_size_limits():
    devices.check("cmim", {"w": "1.14u", "l": "75u"})
    with pytest.raises(devices.ParameterError, match="at least"):
        devices.check("cmim", {"w": "1.135u", "l": "5u"})
    with pytest.raises(devices.ParameterError, match="above"):
        devices.check("cmim", {"w": "75u", "l": "75.01u"})


@pytest.mark.parametrize("kind, params, message", [
    ("rppd", {"w": "0.5u"}, "parameter l missing"),
    ("cmim", {"w": "5 um", "l": "5u"}, "cannot read"),
    ("cmim", {"w": "5.0005u", "l": "5u"}, "grid"),
])
def test_garbled_passive_parameters_fail(kind, params, message):
    with pytest.raises(devices.ParameterError, match=message):
        devices.check(kind, params)


# -----------------------------------------------------------------------------
# Kit files
# -----------------------------------------------------------------------------

def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_path("libs.tech", kit="nokit")


def test_missing_kit_files_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(kit, "_cache", {})
    with pytest.raises(kit.KitError, match="kit file missing"):
        kit.rules()
    with pytest.raises(kit.KitError, match="kit file missing"):
        kit.layers()


def test_unknown_rule_and_layer_fail():
    with pytest.raises(kit.KitError, match="rule"):
        kit.rule("M1_zz")
    with pytest.raises(kit.KitError, match="layer"):
        kit.layer("Metal9.drawing")


def test_layers_come_from_the_kit():
    assert kit.layer("Metal2.text") == (10, 25)
    assert kit.layer("GatPoly.drawing") == (5, 0)
    assert kit.rule("M1_b") == pytest.approx(0.18)


# -----------------------------------------------------------------------------
# Views
# -----------------------------------------------------------------------------

def test_mos_lines():
    device = Device("2", "sg13_lv_nmos", ["D", "G", "S", "sub!"],
                    {"w": "2u", "l": "0.5u", "ng": "2", "m": "1"})
    assert netlist.spice_line(device) == "X2 D G S sub! sg13_lv_nmos w=2u l=0.5u ng=2 m=1"
    assert netlist.cdl_line(device) == "M2 D G S sub! sg13_lv_nmos w=2u l=0.5u ng=2 m=1"


def test_tap_lines_against_hand_values():
    device = Device("T1", "ptap1", ["VSS", "sub!"], {"w": "0.78u", "l": "3u"}, kind="tap")
    # 0.78 um x 3 um: A = 2.34 um2, P = 7.56 um
    assert netlist.cdl_line(device) == "RT1 VSS sub! ptap1 A=2.34p P=7.56u"
    # 0.98e-9 / 2.34e-12 = 418.8 ohm in parallel with 0.98e-3 / 7.56e-6 = 129.6 ohm
    resistance = float(netlist.spice_line(device).split()[4].split("=")[1])
    assert resistance == pytest.approx(98.98, rel=1e-3)


def test_rppd_lines_against_hand_values():
    device = Device("1", "rppd", ["A", "B", "sub!"], {"w": "0.5u", "l": "2u", "b": "0", "m": "1"},
                    kind="res")
    assert netlist.spice_line(device) == "X1 A B sub! rppd w=0.5u l=2u b=0 m=1"
    # heads 2 x 35 ohm um / 0.5 um = 140 ohm, body 260 ohm x 2 / 0.506 = 1027.67 ohm,
    # the figure that the kit's PCell writes beside the body
    assert netlist.cdl_line(device) == "R1 A B 1167.67 $SUB=sub! $[rppd] w=0.5u l=2u b=0 m=1"


def test_cap_lines():
    device = Device("3", "cap_cmim", ["T", "B"], {"w": "5u", "l": "5u", "m": "1"}, kind="cap")
    assert netlist.spice_line(device) == "X3 T B cap_cmim w=5u l=5u m=1"
    assert netlist.cdl_line(device) == "C3 T B cap_cmim w=5u l=5u m=1"


def test_unknown_device_kind_fails():
    with pytest.raises(ValueError):
        netlist.cdl_line(Device("1", "rhigh", ["A", "B"], {}, kind="rhigh"))
