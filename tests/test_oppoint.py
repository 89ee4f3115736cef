# ----------------------------------------------------------------------------
# test_oppoint.py    tests of the operating-point table's figures
# ----------------------------------------------------------------------------

import pytest

from tumref import oppoint


# ----------------------------------------------------------------------------
# Region of one device
# ----------------------------------------------------------------------------

def test_pfet_in_weak_inversion_and_saturated():
    # pfet 8/4 at VSG 0.9 V and VSD 0.2 V, as the kit's model reports it
    overdrive, margin, where = oppoint.region(0.9, 1.0537, 0.2, 0.0444)
    assert overdrive == pytest.approx(-0.1537, abs=1e-6)
    assert margin == pytest.approx(0.1556, abs=1e-6)
    assert where == "weak, sat"


def test_nfet_in_triode():
    overdrive, margin, where = oppoint.region(0.75, 0.55, 0.05, 0.17)
    assert overdrive == pytest.approx(0.2, abs=1e-9)
    assert margin == pytest.approx(-0.12, abs=1e-9)
    assert where == "strong, triode"


def test_moderate_inversion_edge():
    assert oppoint.region(0.6, 0.55, 0.3, 0.1)[2] == "moderate, sat"
    assert oppoint.region(0.66, 0.55, 0.3, 0.1)[2] == "strong, sat"


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def test_loop_gain_known_answer():
    # 1 nA into VGN raises M1 by 2.5 nA, so T = 1 - 1/2.5
    values = {"ptc_m1_0": 76.0e-9, "ptc_m1_1": 78.5e-9}
    assert oppoint.loop_gain(values, "ptc") == pytest.approx(0.6, abs=1e-6)


def test_loop_gain_swapped_readings_fail():
    values = {"ntc_m1_0": 78.5e-9, "ntc_m1_1": 76.0e-9}
    with pytest.raises(RuntimeError, match="moved M1"):
        oppoint.loop_gain(values, "ntc")


def test_loop_gain_missing_reading_fails():
    with pytest.raises(RuntimeError, match="no M1 current"):
        oppoint.loop_gain({"ptc_m1_0": 76.0e-9}, "ptc")


def test_loop_gain_garbled_reading_fails():
    values = {"ptc_m1_0": 76.0e-9, "ptc_m1_1": float("nan")}
    with pytest.raises(RuntimeError, match="moved M1"):
        oppoint.loop_gain(values, "ptc")
