"""Tests of the model characterization's fitting (model/char/char.py)."""
import numpy as np
import pytest

from measure.codes import MeasureError
from model.char import char


def test_fit_stage_known_gain_and_dac_step():
    vin = np.linspace(-0.45, 0.45, 24)
    d = np.where(vin > 0.125, 1, np.where(vin > -0.125, 0, -1))
    vres = 1.98 * vin - 0.97 * d * 0.5 + 0.004
    g, h, o = char.fit_stage(vin, vres, d)
    assert g == pytest.approx(1.98, abs=1e-9)
    assert h == pytest.approx(0.97, abs=1e-9)     # a swapped D sign would give -0.97
    assert o == pytest.approx(0.004, abs=1e-9)
    with pytest.raises(MeasureError):
        char.fit_stage(vin[:3], vres[:3], d[:3])


def test_settling_error_fraction():
    r_long = np.linspace(-0.5, 0.5, 11)
    assert char.settling_error(0.998 * r_long + 0.01, r_long) == pytest.approx(0.002, abs=1e-12)
    assert char.settling_error(r_long, 0.998 * r_long) == pytest.approx(1 - 1 / 0.998, abs=1e-12)
    with pytest.raises(MeasureError):
        char.settling_error(r_long, np.zeros_like(r_long))


def test_trip_point_both_directions_and_failures():
    vin = np.arange(-0.03, 0.031, 0.001) + 0.125
    q = (vin > 0.1305).astype(int)
    assert char.trip_point(vin, q) == pytest.approx(0.1305, abs=1e-9)
    q2 = (vin > 0.1195).astype(int)
    assert char.trip_point(vin, q2) == pytest.approx(0.1195, abs=1e-9)
    with pytest.raises(MeasureError):
        char.trip_point(vin, np.zeros_like(q))          # never trips
    with pytest.raises(MeasureError):
        char.trip_point(vin[::-1], q[::-1])            # falling staircase


def test_array_capacitance_from_netlist():
    text = """.subckt mdac inp inn sump sumn
XCSP1 sump bsp sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCFP1 sump bfp sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
XCSN1 sumn bsn sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
.ends mdac
"""
    assert char.array_capacitance(text) == pytest.approx(2 * 2e-15 * 6.12 * 6.12, rel=1e-9)


def test_array_capacitance_extracted_order():
    # Magic writes l before w; a unit with m=2 counts twice, one on sumn not at all
    text = """.subckt mdac inp inn sump sumn
X20 sump bsp sky130_fd_pr__cap_mim_m3_1 l=5.97 w=5.97
X25 sump bfp sky130_fd_pr__cap_mim_m3_1 l=2.97 w=5.97 m=2
X26 sumn bfn sky130_fd_pr__cap_mim_m3_1 l=5.97 w=5.97
.ends
"""
    expected = 2e-15 * (6.12 * 6.12 + 2 * 6.12 * 3.12)
    assert char.array_capacitance(text) == pytest.approx(expected, rel=1e-9)


def test_array_capacitance_garbled_unit_fails():
    text = ".subckt mdac sump\nX1 sump bsp sky130_fd_pr__cap_mim_m3_1 l=5.97\n.ends\n"
    with pytest.raises(MeasureError):
        char.array_capacitance(text)
    with pytest.raises(MeasureError):
        char.array_capacitance(".subckt ota a b\n.ends\n")
