# -----------------------------------------------------------------------------
# test_merge_fingers.py : finger merging of the extracted array
# -----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
RES = "sky130_fd_pr__res_high_po"

SCHEMATIC = f"""* two devices
.subckt pair d g s vdd vss
XMa d g s vdd {PFET} W=60 L=2 nf=3 as=1 ad=1 ps=1 pd=1
XRa vdd s vss {RES} w=10 l=29.6
.ends pair
"""

EXTRACTED = f"""* pair, extracted by Magic
.subckt pair d g s vdd vss
X0 d g s vdd {PFET} ad=2.9 pd=20.29 as=5.8 ps=40.58 w=20 l=2
X1 s g d vdd {PFET} ad=5.8 pd=40.58 as=2.9 ps=20.29 w=20 l=2
X2 d g s vdd {PFET} ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=2
X3 vdd vdd vdd vdd {PFET} ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
X4 s vdd vss {RES} w=5 l=29.6
X5 vdd s vss {RES} w=5 l=29.6
Cw0 d g 3.1e-15
Cw1 s vss 1.2e-15
Cw2 d vss 4.5e-16
.ends pair
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] == "X"}


# -----------------------------------------------------------------------------
# Known answer
# -----------------------------------------------------------------------------

def test_fingers_merge_into_schematic_instances():
    merged = devices(merge_fingers.merge(EXTRACTED, SCHEMATIC))
    assert sorted(merged) == ["XMa", "XRa", "Xdummy1"]
    mos = merged["XMa"]
    assert mos[1:5] == ["d", "g", "s", "vdd"]
    assert "w=60" in mos and "nf=3" in mos and "l=2" in mos
    # the middle finger is drawn source first, so its areas swap sides
    assert "ad=8.7" in mos and "as=14.5" in mos
    assert "pd=60.87" in mos and "ps=101.45" in mos
    res = merged["XRa"]
    assert res[1:4] == ["vdd", "s", "vss"] and "w=10" in res and "l=29.6" in res


def test_every_capacitor_kept():
    text = merge_fingers.merge(EXTRACTED, SCHEMATIC)
    caps = [line for line in text.splitlines() if line.startswith("C")]
    assert caps == ["Cw0 d g 3.1e-15", "Cw1 s vss 1.2e-15", "Cw2 d vss 4.5e-16"]
    assert text.splitlines()[-1] == ".ends"


def test_dummy_kept_apart():
    dummy = devices(merge_fingers.merge(EXTRACTED, SCHEMATIC))["Xdummy1"]
    assert dummy[1:5] == ["vdd"] * 4 and "nf=1" in dummy


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_garbled_line_fails():
    garbled = EXTRACTED.replace("X4 s vdd vss", "X4 s vdd vss garbage")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(garbled.replace(f"{RES} w=5", f"{RES} w5"), SCHEMATIC)


def test_unknown_line_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(EXTRACTED.replace("Cw1", "Q1"), SCHEMATIC)


def test_missing_finger_fails():
    short = EXTRACTED.replace(f"X2 d g s vdd {PFET} ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=2\n", "")
    with pytest.raises(merge_fingers.MergeError, match="W 40"):
        merge_fingers.merge(short, SCHEMATIC)


def test_device_not_in_schematic_fails():
    stray = EXTRACTED.replace("X5 vdd s vss", "X5 vdd d vss")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(stray, SCHEMATIC)


def test_truncated_netlist_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(EXTRACTED.replace(".ends pair\n", ""), SCHEMATIC)


def test_missing_file_fails(tmp_path):
    code = merge_fingers.main(["merge", str(tmp_path / "none.spice"),
                               str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    assert code == 1
    assert not (tmp_path / "out.spice").exists()


def test_scale_suffixes():
    assert merge_fingers.spice_number("1.78552k") == pytest.approx(1785.52)
    assert merge_fingers.spice_number("2.5u") == pytest.approx(2.5e-6)
    assert merge_fingers.spice_number("3Meg") == pytest.approx(3e6)
    assert merge_fingers.spice_number("-4e-3") == pytest.approx(-4e-3)
    assert merge_fingers.spice_number("20") == 20.0


def test_garbled_number_fails():
    for text in ("1.2x", "k", "", "1.2.3"):
        with pytest.raises(ValueError):
            merge_fingers.spice_number(text)
