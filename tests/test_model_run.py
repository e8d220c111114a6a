# ------------------------------------------------------------------------------
# test_model_run.py  Known answers of the model bench's parameter sets and runs
# ------------------------------------------------------------------------------
import os

import numpy as np
import pytest

from measure.codes import MeasureError
from model import run

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def ideal_params():
    params = {}
    with open(os.path.join(CASES, "model_ideal.params")) as f:
        for line in f:
            name, value = line.split()
            params[name] = float(value)
    return params


def characterized():
    """A made-up characterization: every figure off its ideal value."""
    params = ideal_params()
    for k in range(1, 8):
        params.update({f"g{k}": 1.99, f"h{k}": 0.98, f"e{k}": 0.001, f"th_hi{k}": 0.126,
                       f"th_lo{k}": -0.124, f"n{k}": 1e-4})
    params.update({"th8": 0.0005, "tau_lo": 2e-10, "tau_mid": 1.7e-10, "tau_hi": 1.8e-10})
    return params


# ---- parameter sets ------------------------------------------------------------

def test_draw_thresholds_scale_sign_and_seed():
    params = characterized()
    drawn, offsets = run.draw_thresholds(params, 0.010, seed=3)
    again, _ = run.draw_thresholds(params, 0.010, seed=3)
    double, offsets2 = run.draw_thresholds(params, 0.020, seed=3)
    assert drawn == again
    assert set(offsets) == set(run.THRESHOLD_KEYS) and len(offsets) == 15
    for name in run.THRESHOLD_KEYS:
        assert drawn[name] - params[name] == pytest.approx(offsets[name], abs=1e-15)
        assert offsets2[name] == pytest.approx(2 * offsets[name], rel=1e-12)
    assert drawn["g1"] == params["g1"] and drawn["n3"] == params["n3"]
    # fifteen draws of unit sigma: not all alike, none absurd
    values = np.array(list(offsets.values())) / 0.010
    assert np.std(values) > 0.3 and np.max(np.abs(values)) < 5
    for sigma in (0.0, float("nan"), -0.01):
        with pytest.raises(MeasureError):
            run.draw_thresholds(params, sigma)


def test_largest_offset_in_both_orders():
    assert run.largest_offset({"th_hi1": -0.03, "th_lo1": 0.02}) == pytest.approx(0.03)
    assert run.largest_offset({"th_lo1": 0.02, "th_hi1": -0.03}) == pytest.approx(0.03)
    assert run.largest_offset({"th_hi1": 0.03, "th_lo1": -0.02}) == pytest.approx(0.03)
    with pytest.raises(MeasureError):
        run.largest_offset({})


def test_ideal_and_breakdown_sets():
    params = characterized()
    drawn, _ = run.draw_thresholds(params, 0.010)
    sets = run.breakdown_sets(params, drawn)
    base, noise = sets["quantization"]
    assert noise == 0
    assert base["g4"] == 2.0 and base["h4"] == 1.0 and base["e4"] == 0.0
    assert base["th_hi4"] == pytest.approx(0.125) and base["th_lo4"] == pytest.approx(-0.125)
    assert base["th8"] == 0.0 and base["tau_mid"] == 0.0
    assert [p for p, (_, n) in sets.items() if n] == ["noise", "all"]

    # each contribution alone changes its own keys and no other
    own = {"noise": [], "gain": run.GAIN_KEYS, "thresholds": run.THRESHOLD_KEYS,
           "tracking": run.TRACKING_KEYS}
    for part, keys in own.items():
        values, _ = sets[part]
        changed = {k for k in values if values[k] != base[k]}
        assert changed == set(keys), part
    assert sets["thresholds"][0]["th_hi2"] == drawn["th_hi2"] != params["th_hi2"]
    assert sets["all"][0] == drawn


def test_check_noise():
    params = characterized()
    run.check_noise(params)
    for bad in (0.0, float("nan"), -1e-4):
        with pytest.raises(MeasureError):
            run.check_noise(dict(params, n5=bad))
    missing = dict(params)
    del missing["n7"]
    with pytest.raises(MeasureError):
        run.check_noise(missing)


# ---- the model in Icarus -------------------------------------------------------

@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return run.compile_model(str(tmp_path_factory.mktemp("model")))


def sndr(vvp, tmp_path, params, noise, name):
    path = run.write_params(str(tmp_path / f"{name}.params"), params)
    return run.tone_sndr(vvp, path, str(tmp_path / f"{name}.txt"), 25e6, noise)


def test_quantization_alone(vvp, tmp_path):
    # 8 bits at 0.495 V of 0.5 V: 6.02 * 8 + 1.76 - 0.09 dB
    assert sndr(vvp, tmp_path, ideal_params(), 0, "ideal") == pytest.approx(49.93, abs=0.1)


def test_noise_known_answer(vvp, tmp_path):
    # 1 mV a stage, stage k referred to the input over 2^(k-1): 1.155 mV against 1.128 mV of
    # quantization and 0.35 V of signal, 46.7 dB; 2 mV would give 42.2 dB, 0.5 mV 49.0 dB
    params = dict(ideal_params(), **{f"n{k}": 1e-3 for k in range(1, 8)})
    assert sndr(vvp, tmp_path, params, 1, "noise") == pytest.approx(46.7, abs=0.4)
    assert sndr(vvp, tmp_path, params, 0, "quiet") == pytest.approx(49.93, abs=0.1)


def test_redundancy_absorbs_offsets_within_vref_over_4(vvp, tmp_path):
    params = ideal_params()
    for k in range(1, 8):
        shift = 0.06 * (-1) ** k
        params.update({f"th_hi{k}": 0.125 + shift, f"th_lo{k}": -0.125 - shift})
    assert sndr(vvp, tmp_path, params, 0, "inside") == pytest.approx(49.93, abs=0.15)
    params["th_hi1"] = 0.125 + 0.2
    assert sndr(vvp, tmp_path, params, 0, "outside") < 45


def test_zero_noise_with_noise_on_fails(vvp, tmp_path):
    with pytest.raises(MeasureError):
        sndr(vvp, tmp_path, ideal_params(), 1, "zero")


def test_missing_or_garbled_parameter_fails(vvp, tmp_path):
    params = dict(ideal_params(), **{f"n{k}": 1e-4 for k in range(1, 8)})
    del params["n3"]
    with pytest.raises(MeasureError):
        sndr(vvp, tmp_path, params, 0, "missing")
    garbled = tmp_path / "garbled.params"
    garbled.write_text(open(run.write_params(str(tmp_path / "good.params"), ideal_params()))
                       .read().replace("g4 2", "g4 two"))
    with pytest.raises(MeasureError):
        run.tone_sndr(vvp, str(garbled), str(tmp_path / "garbled.txt"), 25e6, 0)
