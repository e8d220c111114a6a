# ------------------------------------------------------------------------------
# test_linearity.py  Known answers for measure/linearity.py
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import linearity as ml
from measure.codes import MeasureError

N_DENSITY = 2 ** 16
M_DENSITY = 2621


def quantize(x, transitions):
    return np.searchsorted(transitions, x, side="right")


def ideal_transitions():
    return -1.0 + np.arange(1, 256) / 128.0


def sine(ampl=1.02, offset=0.0, n=N_DENSITY, m=M_DENSITY):
    return ampl * np.sin(2 * np.pi * m * np.arange(n) / n + 0.3) + offset


# ---- worst value -------------------------------------------------------------

def test_worst_picks_largest_magnitude_in_either_order():
    assert ml.worst([0.1, -0.3, 0.2]) == (1, -0.3)
    assert ml.worst([0.2, -0.3, 0.1]) == (1, -0.3)
    assert ml.worst([0.3, -0.2]) == (0, 0.3)
    assert ml.worst([-0.2, 0.3]) == (1, 0.3)
    assert ml.worst([np.nan, 0.4, -0.1]) == (1, 0.4)
    with pytest.raises(MeasureError):
        ml.worst([np.nan, np.nan])
    with pytest.raises(MeasureError):
        ml.worst([])


# ---- code density ------------------------------------------------------------

def test_ideal_quantizer_reads_zero():
    for ampl, offset in ((1.02, 0.0), (1.2, -0.05), (1.05, 0.01)):
        result = ml.code_density(quantize(sine(ampl, offset), ideal_transitions()))
        assert np.nanmax(np.abs(result["dnl"])) < 0.02
        assert np.nanmax(np.abs(result["inl"])) < 0.02
        assert np.isnan(result["dnl"][0]) and np.isnan(result["dnl"][255])
        assert np.isnan(result["inl"][0])
        assert result["counts"].sum() == N_DENSITY
    # without the arcsine correction the end codes would read about 3 LSB wide
    counts = result["counts"]
    assert counts[1] > 2.5 * counts[128]


def test_shifted_transition_sign_and_size():
    t = ideal_transitions()
    t[99] += 0.5 / 128                               # transition into code 100, half an LSB high
    result = ml.code_density(quantize(sine(), t))
    assert result["dnl"][99] == pytest.approx(0.5, abs=0.03)
    assert result["dnl"][100] == pytest.approx(-0.5, abs=0.03)
    assert result["inl"][100] == pytest.approx(0.5, abs=0.03)
    assert abs(result["inl"][101]) < 0.03
    assert ml.worst(result["inl"]) == (100, pytest.approx(0.5, abs=0.03))


def test_missing_code_reads_minus_one():
    codes = quantize(sine(), ideal_transitions())
    codes[codes == 100] = 99
    result = ml.code_density(codes)
    assert result["dnl"][100] == pytest.approx(-1.0, abs=1e-12)
    assert result["dnl"][99] == pytest.approx(1.0, abs=0.03)
    assert result["inl"][100] == pytest.approx(1.0, abs=0.03)
    assert ml.missing_codes(result["dnl"]) == [100]
    assert ml.worst(result["dnl"])[0] in (99, 100)


def test_bowed_transfer_peaks_mid_range_with_its_sign():
    k = np.arange(1, 256)
    for sign in (1.0, -1.0):
        t = ideal_transitions() + sign * 0.5 / 128 * (1 - ((k - 128) / 127.0) ** 2)
        result = ml.code_density(quantize(sine(), t))
        code, value = ml.worst(result["inl"])
        assert abs(code - 128) <= 3
        assert value == pytest.approx(sign * 0.5, abs=0.03)


def test_code_density_rejects_garbled_records():
    good = quantize(sine(), ideal_transitions())
    with pytest.raises(MeasureError):
        ml.code_density(quantize(sine(0.9), ideal_transitions()))     # end codes never reached
    with pytest.raises(MeasureError):
        ml.code_density(good[:1000])                                   # too few samples
    with pytest.raises(MeasureError):
        ml.code_density(np.where(np.arange(good.size) == 5, 256, good))
    with pytest.raises(MeasureError):
        ml.code_density(np.where(np.arange(good.size) == 5, -1, good))
    with pytest.raises(MeasureError):
        ml.code_density(good + 0.5)
    with pytest.raises(MeasureError):
        ml.code_density(np.where(np.arange(good.size) == 5, np.nan, good.astype(float)))
    with pytest.raises(MeasureError):
        ml.code_density(good.reshape(2, -1))
    with pytest.raises(MeasureError):
        ml.code_density(good.astype(str))
    assert ml.code_density(good.astype(float))["counts"].sum() == good.size


# ---- tone figures ------------------------------------------------------------

def test_known_harmonic_sets_sfdr_and_spur():
    n, m = 4096, 1021
    k = np.arange(n)
    tone = np.sin(2 * np.pi * m * k / n)
    second = np.sin(2 * np.pi * 2 * m * k / n)
    third = np.sin(2 * np.pi * 3 * m * k / n)

    figures = ml.tone_figures(tone + 1e-3 * second + 3e-4 * third, m)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(-10 * np.log10(1e-6 + 9e-8), abs=0.01)
    assert (figures["spur_bin"], figures["spur_order"]) == (2042, 2)

    figures = ml.tone_figures(tone + 3e-4 * second + 1e-3 * third, m)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert (figures["spur_bin"], figures["spur_order"]) == (1033, 3)

    figures = ml.tone_figures(tone + 2e-3 * second, m)
    assert figures["sfdr_db"] == pytest.approx(53.98, abs=0.01)


def test_enob_known_answers():
    n, m = 4096, 1021
    k = np.arange(n)
    figures = ml.tone_figures(np.sin(2 * np.pi * m * k / n) + 0.01 * np.sin(2 * np.pi * 5 * k / n), m)
    assert figures["sndr_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["enob_bits"] == pytest.approx((40.0 - 1.76) / 6.02, abs=0.01)
    assert figures["spur_order"] == 0

    codes = quantize(0.999 * np.sin(2 * np.pi * m * k / n), ideal_transitions())
    assert 7.8 < ml.tone_figures(codes, m)["enob_bits"] < 8.1


def test_tone_figures_reject_garbled_records():
    with pytest.raises(MeasureError):
        ml.tone_figures(np.r_[np.zeros(63), np.nan], 5)
    with pytest.raises(MeasureError):
        ml.tone_figures(np.zeros(64), 5)
    with pytest.raises(MeasureError):
        ml.tone_figures(np.sin(np.arange(64)), 40)


def test_alias_bin_and_coherent_cycles():
    assert ml.alias_bin(2, 1021, 4096) == 2042
    assert ml.alias_bin(3, 1021, 4096) == 1033
    assert ml.alias_bin(2, 2007, 4096) == 82
    assert ml.coherent_cycles(0.49, 4096) == 2007
    assert ml.coherent_cycles(0.02, 4096) == 83
    assert ml.coherent_cycles(0.5, 4096) == 2047
    for fraction, n in ((0.0, 4096), (0.6, 4096), (-0.1, 4096), (0.2, 4000), (0.2, 4)):
        with pytest.raises(MeasureError):
            ml.coherent_cycles(fraction, n)


def test_tone_input_matches_the_bench_formula():
    assert np.allclose(ml.tone_input(4, 1, 2.0, 0.0), [0.0, 2.0, 0.0, -2.0])
    assert ml.tone_input(8, 1, 1.0, 0.3)[0] == pytest.approx(np.sin(0.3))


# ---- over-range --------------------------------------------------------------

def test_ideal_overrange_clamps_without_wrap():
    vin = ml.tone_input(4096, 3, 0.55, 0.3)
    codes = quantize(vin / 0.5, ideal_transitions())
    figures = ml.overrange_figures(codes, vin)
    assert figures["wrap_count"] == 0 and figures["clamp_miss_count"] == 0
    # code 255 begins one LSB below full scale, code 0 ends one LSB above its bottom
    assert figures["clamp_high_count"] == np.count_nonzero(vin >= 0.5 - 0.5 / 128)
    assert figures["clamp_low_count"] == np.count_nonzero(vin < -0.5 + 0.5 / 128)
    assert figures["clamp_high_count"] > 400 and figures["clamp_low_count"] > 400


def test_wrap_high_and_low():
    vin = np.array([0.45, 0.52, 0.56, 0.52, 0.45])
    clamped = np.array([243, 255, 255, 255, 243])
    wrapped = np.array([243, 2, 10, 2, 243])

    figures = ml.overrange_figures(clamped, vin)
    assert (figures["clamp_high_count"], figures["clamp_low_count"]) == (3, 0)
    assert (figures["wrap_count"], figures["clamp_miss_count"]) == (0, 0)

    figures = ml.overrange_figures(wrapped, vin)
    assert (figures["jump_count"], figures["wrong_end_count"], figures["wrap_count"]) == (2, 3, 5)
    assert figures["clamp_miss_count"] == 3 and figures["clamp_high_count"] == 0

    figures = ml.overrange_figures(255 - wrapped, -vin)
    assert (figures["jump_count"], figures["wrong_end_count"], figures["wrap_count"]) == (2, 3, 5)
    assert figures["clamp_low_count"] == 0

    # a record stuck at the wrong end wraps without any jump
    figures = ml.overrange_figures([0, 0, 0, 0], [0.55, 0.56, 0.56, 0.55])
    assert (figures["jump_count"], figures["wrong_end_count"]) == (0, 4)
    assert figures["clamp_low_count"] == 4 and figures["clamp_miss_count"] == 4


def test_wrap_step_limit_is_exclusive():
    vin = np.zeros(3)
    assert ml.overrange_figures([100, 228, 100], vin)["jump_count"] == 0
    assert ml.overrange_figures([100, 229, 100], vin)["jump_count"] == 2


def test_overrange_rejects_garbled_input():
    with pytest.raises(MeasureError):
        ml.overrange_figures([1, 2, 3], [0.1, 0.2])
    with pytest.raises(MeasureError):
        ml.overrange_figures([1, 2], [0.1, np.nan])
    with pytest.raises(MeasureError):
        ml.overrange_figures([1, 256], [0.1, 0.2])
    with pytest.raises(MeasureError):
        ml.overrange_figures([1.5, 2], [0.1, 0.2])
    with pytest.raises(MeasureError):
        ml.overrange_figures([1], [0.1])
    with pytest.raises(MeasureError):
        ml.overrange_figures([1, 2], [0.1, 0.2], vref=0.0)
