# ------------------------------------------------------------------------------
# test_residue.py  Known answers of the residue measurement
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import residue as mr


# ---- residue error -----------------------------------------------------------
def test_stage_d_mapping():
    assert list(mr.stage_d([1, 0, 0], [0, 1, 0])) == [1, 0, -1]
    with pytest.raises(mr.MeasureError):
        mr.stage_d([1], [1])


def test_ideal_residue_is_zero_and_offset_removed():
    vin = np.array([-0.4, -0.1, 0.0, 0.2, 0.4])
    d = np.array([-1, 0, 0, 1, 1])
    vres = 2 * vin - d * 0.5 + 0.003          # a constant 3 mV offset only
    err, mean, _ = mr.residue_error_mv(vin, vres, d)
    assert err == pytest.approx(0.0, abs=1e-9)
    assert mean == pytest.approx(3.0)


def test_known_gain_error_and_sign_of_d():
    vin = np.array([-0.2, 0.0, 0.2])
    d = np.array([-1, 0, 1])
    vres = 2 * vin - d * 0.5
    vres[2] += 0.0015                          # one level 1.5 mV high
    err, _, worst = mr.residue_error_mv(vin, vres, d)
    assert err == pytest.approx(1.0, abs=1e-6)  # 1.5 mV less the mean of 0.5 mV
    assert worst == 2
    # a swapped D sign is a 1 V error, not a small one
    err_swapped, _, _ = mr.residue_error_mv(vin, 2 * vin + d * 0.5, d)
    assert err_swapped > 300
    # the same deviation in the other order is found too
    err2, _, worst2 = mr.residue_error_mv(vin[::-1], vres[::-1], d[::-1])
    assert err2 == pytest.approx(1.0, abs=1e-6) and worst2 == 0


def test_garbled_inputs_fail():
    with pytest.raises(mr.MeasureError):
        mr.residue_error_mv([0.1], [0.2], [0])
    with pytest.raises(mr.MeasureError):
        mr.residue_error_mv([0.1, 0.2], [0.2, float("nan")], [0, 0])


# ---- run record --------------------------------------------------------------
def _record(tmp_path, levels, gain=2.0, missing=None, cm=0.9):
    """A made-up residue run: one level a period, ideal stage of the given gain."""
    vdd, n_per, per = 1.8, 10 + len(levels) + 1, 80    # 80 points a period, 0.5 ns apart
    t = np.arange(n_per * per) * 0.5e-9
    i = np.arange(len(t)) % per
    p = np.arange(len(t)) // per
    lev = np.array([0.0] * 10 + list(levels) + [0.0])[p]
    d = np.where(lev > 0.125, 1, np.where(lev > -0.125, 0, -1))
    res = gain * lev - d * 0.5
    cols = {
        "sinp": 0.9 + lev / 2, "sinn": 0.9 - lev / 2,
        "o1p": cm + res / 2, "o1n": cm - res / 2,
        "p1e": np.where((i >= 1) & (i <= 37), vdd, 0.0),      # falls near 18.75 ns
        "p2e": np.where((i >= 41) & (i <= 77), vdd, 0.0),     # falls near 38.75 ns
        "s1c1": np.where(d == 1, vdd, 0.0), "s1c0": np.where(d == 0, vdd, 0.0),
    }
    if missing:
        del cols[missing]
    path = tmp_path / "residue.dat"
    with open(path, "w") as f:
        f.write("time " + " ".join(cols) + "\n")
        for k in range(len(t)):
            f.write(f"{t[k]:.9e} " + " ".join(f"{cols[c][k]:.7e}" for c in cols) + "\n")
    return mr.Record(path)


def test_levels_from_record_known_gain_error(tmp_path):
    levels = [-0.4, -0.2, 0.0, 0.2, 0.4]
    vin, vres, d, _ = mr.levels_from_record(_record(tmp_path, levels), 1.8, first=10, count=len(levels))
    assert np.allclose(vin, levels) and list(d) == [-1, -1, 0, 1, 1]
    assert mr.residue_error_mv(vin, vres, d)[0] == pytest.approx(0.0, abs=1e-3)
    # a gain of 1.99 instead of 2 leaves 0.01 * vin: 4 mV at the ends, less its mean of 0
    vin, vres, d, _ = mr.levels_from_record(_record(tmp_path, levels, gain=1.99), 1.8, first=10, count=len(levels))
    assert mr.residue_error_mv(vin, vres, d)[0] == pytest.approx(4.0, abs=0.01)


def test_residue_read_before_the_next_stage_kicks(tmp_path, monkeypatch):
    """A kick on o1p between p2e's 90% and 50% points must not be seen."""
    levels = [-0.4, 0.0, 0.4]
    rec = _record(tmp_path, levels)
    i = np.arange(len(rec.t)) % 80
    p2e = rec["p2e"].copy()
    p2e[i == 78] = 0.70 * 1.8          # 90% crossing between points 77 and 78
    p2e[i == 79] = 0.55 * 1.8          # 50% crossing between points 79 and the next 0
    rec.v["p2e"] = p2e
    lev = rec["sinp"] - rec["sinn"]
    o1p = rec["o1p"].copy()
    kick = (i >= 79) | (i == 0)
    o1p[kick] += 0.01 * lev[kick]       # 4 mV at +/-0.4 V, so not removed as an offset
    rec.v["o1p"] = o1p
    vin, vres, d, _ = mr.levels_from_record(rec, 1.8, first=10, count=len(levels))
    assert mr.residue_error_mv(vin, vres, d)[0] == pytest.approx(0.0, abs=1e-3)
    monkeypatch.setattr(mr, "END_LEVEL", 0.5)
    vin, vres, d, _ = mr.levels_from_record(rec, 1.8, first=10, count=len(levels))
    assert mr.residue_error_mv(vin, vres, d)[0] > 3.0


def test_levels_from_record_missing_column_or_levels(tmp_path):
    with pytest.raises(mr.MeasureError):
        mr.levels_from_record(_record(tmp_path, [0.1, 0.2], missing="p2e"), 1.8, first=10, count=2)
    with pytest.raises(mr.MeasureError):
        mr.levels_from_record(_record(tmp_path, [0.1, 0.2]), 1.8, first=10, count=5)


def test_common_mode_error_known_answer_both_signs(tmp_path):
    levels = [-0.4, 0.0, 0.4]
    *_, vcm = mr.levels_from_record(_record(tmp_path, levels, cm=0.93), 1.8, first=10, count=3)
    assert mr.common_mode_error_mv(vcm) == pytest.approx(30.0, abs=1e-3)
    *_, vcm = mr.levels_from_record(_record(tmp_path, levels, cm=0.88), 1.8, first=10, count=3)
    assert mr.common_mode_error_mv(vcm) == pytest.approx(20.0, abs=1e-3)
    # the worst level is found in either order
    assert mr.common_mode_error_mv([0.91, 0.87]) == pytest.approx(30.0)
    assert mr.common_mode_error_mv([0.87, 0.91]) == pytest.approx(30.0)


def test_common_mode_error_garbled_fails():
    with pytest.raises(mr.MeasureError):
        mr.common_mode_error_mv([])
    with pytest.raises(mr.MeasureError):
        mr.common_mode_error_mv([0.9, float("nan")])
