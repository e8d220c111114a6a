# ------------------------------------------------------------------------------
# test_codes.py  Known answers of the conv bench's measurements
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import codes as mc


# ---- helpers -----------------------------------------------------------------
def test_ideal_code_known_points():
    # -Vref -> 0, 0 -> 128, one LSB (3.90625 mV) below 0 -> 127, just under +Vref -> 255
    assert mc.ideal_code(-0.5) == 0
    assert mc.ideal_code(0.0) == 128
    assert mc.ideal_code(-0.5 / 128) == 127
    assert mc.ideal_code(0.5 - 1e-6) == 255
    assert mc.ideal_code(0.7) == 255 and mc.ideal_code(-0.7) == 0
    # a factor of 2 in Vref or a swapped sign would move these
    assert mc.ideal_code(0.25) == 192
    assert mc.ideal_code(-0.25) == 64


def test_ideal_code_rejects_garbage():
    with pytest.raises(mc.MeasureError):
        mc.ideal_code([0.1, float("nan")])
    with pytest.raises(mc.MeasureError):
        mc.ideal_code(0.1, vref=0.0)


def test_crossings_edges_and_interpolation():
    t = np.arange(0, 10.0, 1.0)
    y = np.array([0, 0, 1, 1, 1, 0, 0, 1, 1, 0], dtype=float)
    assert np.allclose(mc.crossings(t, y, 0.5, "rise"), [1.5, 6.5])
    assert np.allclose(mc.crossings(t, y, 0.5, "fall"), [4.5, 8.5])
    with pytest.raises(mc.MeasureError):
        mc.crossings(t, y, 0.5, "both")
    with pytest.raises(mc.MeasureError):
        mc.crossings(t, y[:-1], 0.5, "rise")


def test_words_msb_first():
    bits = [[1, 0], [0, 0], [0, 0], [0, 0], [0, 0], [0, 0], [0, 1], [1, 1]]
    assert list(mc.words(bits)) == [129, 3]


def test_logic_levels_rejects_mid_level():
    assert list(mc.logic_levels([0.0, 1.8, 0.1], 1.8, "x")) == [0, 1, 0]
    with pytest.raises(mc.MeasureError):
        mc.logic_levels([0.0, 0.9], 1.8, "x")


def test_code_errors_picks_largest_either_order():
    vin = np.array([0.0, 0.25])            # ideal 128, 192
    _, worst = mc.code_errors(vin, [130, 191])
    assert worst == 2
    _, worst = mc.code_errors(vin[::-1], [191, 130])
    assert worst == 2
    err, worst = mc.code_errors(vin, [125, 192])
    assert worst == 3 and err[0] == -3
    with pytest.raises(mc.MeasureError):
        mc.code_errors(vin, [128])


# ---- converter figures -------------------------------------------------------
def _write_record(path, t, cols):
    names = list(cols)
    with open(path, "w") as f:
        f.write("time " + " ".join(names) + "\n")
        for i in range(len(t)):
            f.write(f"{t[i]:.9e} " + " ".join(f"{cols[n][i]:.6e}" for n in names) + "\n")


def _synthetic_run(tmp_path, latency=6, shift=0, power_ma=5.0, garble=False):
    """A made-up record: ideal converter whose words come `latency + shift` periods late."""
    T, vdd, dt = 40e-9, 1.8, 0.5e-9
    n_per = 20
    t = np.arange(0, n_per * T, dt)
    vin = 0.45 * np.sin(2 * np.pi * 3.25e6 * t)
    i = np.arange(len(t)) % 80                       # 80 points a period, integer phase
    dclk = np.where(i < 40, vdd, 0.0)
    pse1 = np.where((i >= 1) & (i <= 37), vdd, 0.0)  # falls between 18.5 and 19.0 ns
    cols = {"sinp": 0.9 + vin / 2, "sinn": 0.9 - vin / 2, "dclk": dclk, "pse1": pse1}
    samp = np.arange(n_per) * T + 18.75e-9   # the 50% fall of pse1 between samples
    code = mc.ideal_code(0.45 * np.sin(2 * np.pi * 3.25e6 * samp))
    period_idx = np.arange(len(t)) // 80 - (latency + shift)
    word = np.where(period_idx >= 0, code[np.clip(period_idx, 0, n_per - 1)], 0)
    for b in range(8):
        cols[f"d{b}"] = ((word >> b) & 1).astype(float)
    if garble:
        cols["d3"] = cols["d3"] * 0 + 0.5
    for c in range(15):
        cols[f"c{c}"] = np.zeros_like(t)
    cols["c1"] = np.full_like(t, vdd)          # stage 1 code 10 throughout
    cols["ivdd"] = np.full_like(t, power_ma * 1e-3)
    p = tmp_path / "rec.dat"
    _write_record(p, t, cols)
    return mc.Record(p)


def test_converter_figures_ideal_run(tmp_path):
    rec = _synthetic_run(tmp_path)
    f = mc.converter_figures(rec, 1.8, 40e-9, 6, first=1, count=10)
    assert f["code_err_lsb"] == 0
    assert f["code11_count"] == 0
    assert f["power_mw"] == pytest.approx(9.0, rel=1e-3)   # 5 mA from 1.8 V, not 4.5 or 18


def test_converter_figures_catches_wrong_latency(tmp_path):
    rec = _synthetic_run(tmp_path, shift=1)
    f = mc.converter_figures(rec, 1.8, 40e-9, 6, first=1, count=10)
    assert f["code_err_lsb"] > 2


def test_converter_figures_counts_code11(tmp_path):
    rec = _synthetic_run(tmp_path)
    rec.v["c0"] = np.full_like(rec.t, 1.8)       # stage 1 now shows 11 at every capture
    f = mc.converter_figures(rec, 1.8, 40e-9, 6, first=1, count=10)
    assert f["code11_count"] >= 10


def test_converter_figures_fails_on_garbled_or_missing(tmp_path):
    rec = _synthetic_run(tmp_path, garble=True)
    with pytest.raises(mc.MeasureError):
        mc.converter_figures(rec, 1.8, 40e-9, 6, first=1, count=10)
    rec = _synthetic_run(tmp_path)
    del rec.v["ivdd"]
    with pytest.raises(mc.MeasureError):
        mc.converter_figures(rec, 1.8, 40e-9, 6, first=1, count=10)
    with pytest.raises(mc.MeasureError):
        mc.converter_figures(rec, 1.8, 40e-9, 6, first=1, count=500)


def test_record_missing_or_garbled_file(tmp_path):
    with pytest.raises(mc.MeasureError):
        mc.Record(tmp_path / "none.dat")
    p = tmp_path / "bad.dat"
    p.write_text("time a\n1 2\nx y\n")
    with pytest.raises(mc.MeasureError):
        mc.Record(p)


# ---- tracking lag ------------------------------------------------------------
def _sine_codes(lag, n=100):
    fs, fin = 25e6, 3.25e6
    t = np.arange(0, (n + 2) / fs, 0.01e-9)
    v = 0.5 * np.sin(2 * np.pi * fin * t + 0.3)
    t_s = 20e-9 + np.arange(n) / fs
    held = 0.5 * np.sin(2 * np.pi * fin * (t_s - lag) + 0.3)
    return t, v, t_s, mc.ideal_code(held)


def test_tracking_lag_known_answer_and_sign():
    t, v, t_s, c = _sine_codes(0.4e-9)
    assert mc.tracking_lag(t, v, t_s, c) == pytest.approx(0.4e-9, abs=0.1e-9)
    t, v, t_s, c = _sine_codes(-0.3e-9)
    assert mc.tracking_lag(t, v, t_s, c) == pytest.approx(-0.3e-9, abs=0.1e-9)
    t, v, t_s, c = _sine_codes(0.0)
    assert abs(mc.tracking_lag(t, v, t_s, c)) < 0.1e-9


def test_tracking_lag_garbled_fails():
    t, v, t_s, c = _sine_codes(0.2e-9)
    with pytest.raises(mc.MeasureError):
        mc.tracking_lag(t, v, t_s[:-1], c)
    with pytest.raises(mc.MeasureError):
        mc.tracking_lag(t, v, t_s, np.zeros_like(c))
    with pytest.raises(mc.MeasureError):
        mc.tracking_lag(t, v, t_s, c, span=(0.5e-9, 1.0e-9))
