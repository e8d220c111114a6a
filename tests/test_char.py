# ------------------------------------------------------------------------------
# test_char.py  Known answers of the model characterization's measurements
# ------------------------------------------------------------------------------
import math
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


# ---- noise ---------------------------------------------------------------------

def test_ktc_noise_known_answer():
    # 2 kT / 600 fF at 27 C: 117.5 uV differential
    assert char.ktc_noise(600e-15, 27.0) == pytest.approx(117.45e-6, rel=1e-3)
    assert char.ktc_noise(300e-15, 27.0) == pytest.approx(math.sqrt(2) * 117.45e-6, rel=1e-3)


def test_stage_noise_refers_the_ota_through_the_gain():
    assert char.stage_noise(100e-6, 200e-6, 2.0) == pytest.approx(141.42e-6, rel=1e-4)
    # the arguments swapped give another answer, so a swap is seen
    assert char.stage_noise(200e-6, 100e-6, 2.0) == pytest.approx(206.16e-6, rel=1e-4)
    with pytest.raises(MeasureError):
        char.stage_noise(100e-6, 200e-6, 0.0)


def test_held_less_sampling():
    assert char.held_less_sampling(5e-6, 3e-6) == pytest.approx(4e-6, rel=1e-9)
    with pytest.raises(MeasureError):
        char.held_less_sampling(3e-6, 5e-6)
    with pytest.raises(MeasureError):
        char.held_less_sampling(3e-6, 3e-6)


def test_printed_figure_takes_the_last_and_fails_on_bad_values():
    text = "sample_noise_uv = 90.5\nother = 1\nsample_noise_uv = 105.486\n"
    assert char.printed_figure(text, "sample_noise_uv") == pytest.approx(105.486)
    for bad in ("sample_noise_uv = 0\n", "sample_noise_uv = nan\n", "sample_noise_uv = -3\n",
                "sample_noise_uv = 1.0e\n", "sample_noise_uv_x = 5\n", ""):
        with pytest.raises(MeasureError):
            char.printed_figure(bad, "sample_noise_uv")


# ---- comparator trip points and their spread -----------------------------------

def test_trip_points_read_and_checked():
    centers = {"hi": 0.125, "lo": -0.125}
    text = "trip hi 0.12582\ntrip lo -0.125664\n"
    trips = char.trip_points(text, centers)
    assert trips == {"hi": pytest.approx(0.12582), "lo": pytest.approx(-0.125664)}
    with pytest.raises(MeasureError):
        char.trip_points("trip hi 0.12582\n", centers)                 # lo missing
    with pytest.raises(MeasureError):
        char.trip_points("trip hi 0.12582\ntrip lo x\n", centers)     # garbled
    resolution = 2 * char.TRIP_WINDOW / 2 ** char.TRIP_STEPS
    window = char.TRIP_WINDOW
    for edge in (0.125 + window - resolution / 2, 0.125 - window + resolution / 2):
        with pytest.raises(MeasureError):
            char.trip_points(f"trip hi {edge}\ntrip lo -0.125\n", centers)


def test_offset_sigma_known_answer():
    # squares sum to 7 over 8 values: 10 mV with n - 1, 9.35 mV with n
    trips = 0.125 + 0.010 * np.array([-1.5, -1.0, -0.5, 0.0, 0.0, 0.5, 1.0, 1.5])
    assert char.offset_sigma(trips) == pytest.approx(0.010, rel=1e-9)
    # about the mean: a common shift changes nothing
    assert char.offset_sigma(trips + 0.02) == pytest.approx(0.010, rel=1e-9)
    with pytest.raises(MeasureError):
        char.offset_sigma(trips[:7])
    with pytest.raises(MeasureError):
        char.offset_sigma(np.full(24, 0.125))


def test_mismatch_header():
    header = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"
    text = char.mismatch_header(header, 11)
    assert ".param MC_MM_SWITCH=1\n" in text and "MC_MM_SWITCH=0" not in text
    assert ".param MC_PR_SWITCH=0" in text
    assert ".option seed=11 " in text and "seed=1 " not in text
    with pytest.raises(MeasureError):
        char.mismatch_header(header.replace(".param MC_MM_SWITCH=0\n", ""), 11)
    with pytest.raises(MeasureError):
        char.mismatch_header(header.replace(".option seed=1 \n", ""), 11)


def test_trip_deck_has_every_comparator_and_its_search():
    text = char._trip_deck("* header\n", ".subckt cmp a b\n.ends\n",
                           [("hi", "refp", "refn", 0.125), ("fin", "vcmi", "vcmi", 0.0)])
    assert "X_hi inp_hi inn_hi refp refn vcmi" in text
    assert "X_fin inp_fin inn_fin vcmi vcmi vcmi" in text
    assert "let bot_hi = 0.045000" in text and "let top_fin = 0.080000" in text
    assert text.count("alter vd_") == 2 and "INSTANCES" not in text and "\nSEARCH" not in text
