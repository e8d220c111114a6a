# ------------------------------------------------------------------------------
# residue.py  First-stage residue error from the residue bench
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

from measure.codes import MeasureError, Record, crossings, logic_levels, sample_at

VREF = 0.5
FIRST = 15       # a warm-up sample and 14 trip-point search samples before the first level
LEVELS = 28      # 24 even levels and 4 beside the trip points found
VCM = 0.9        # the references' mean, where the output common mode belongs


# ---- residue and common mode -------------------------------------------------
def stage_d(c1, c0):
    """D of a stage's code: 10 -> +1, 01 -> 0, 00 -> -1; 11 cannot leave a stage and is an error."""
    c1 = np.asarray(c1, dtype=int)
    c0 = np.asarray(c0, dtype=int)
    if np.any((c1 == 1) & (c0 == 1)):
        raise MeasureError("a stage emitted code 11")
    if np.any((c1 < 0) | (c1 > 1) | (c0 < 0) | (c0 > 1)):
        raise MeasureError("a code bit is neither 0 nor 1")
    return np.where(c1 == 1, 1, np.where(c0 == 1, 0, -1))


def residue_error_mv(vin, vres, d, vref=VREF):
    """Largest residue error after removing the mean, in mV, and the mean itself (mV)."""
    vin = np.asarray(vin, dtype=float)
    vres = np.asarray(vres, dtype=float)
    d = np.asarray(d, dtype=float)
    if not (vin.shape == vres.shape == d.shape) or vin.size < 2:
        raise MeasureError("residue: inputs differ in length or hold fewer than 2 levels")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vres))):
        raise MeasureError("residue: a value is not finite")
    e = vres - (2.0 * vin - d * vref)
    mean = float(np.mean(e))
    dev = e - mean
    worst = int(np.argmax(np.abs(dev)))
    return float(np.abs(dev[worst]) * 1e3), mean * 1e3, worst


def common_mode_error_mv(vcm, target=VCM):
    """Largest distance of the output common mode from its target over the levels, in mV."""
    vcm = np.asarray(vcm, dtype=float)
    if vcm.size < 1 or not np.all(np.isfinite(vcm)):
        raise MeasureError("residue: no finite output common-mode values")
    return float(np.max(np.abs(vcm - target)) * 1e3)


# ---- run record --------------------------------------------------------------
END_LEVEL = 0.9   # share of vdd on p2e's falling edge where the residue is read


def levels_from_record(rec, vdd, first=FIRST, count=LEVELS):
    """Per level: input at stage 1's sampling instant, residue and D at the end of amplification."""
    t_s = crossings(rec.t, rec["p1e"], vdd / 2.0, "fall")
    t_e = crossings(rec.t, rec["p2e"], END_LEVEL * vdd, "fall")
    if len(t_s) < first + count:
        raise MeasureError(f"only {len(t_s)} sampling instants; {first + count} needed")
    t_s = t_s[first:first + count]
    k = np.searchsorted(t_e, t_s)
    if np.any(k >= len(t_e)):
        raise MeasureError("a level has no end of amplification after it")
    t_a = t_e[k]
    vin = sample_at(rec.t, rec["sinp"] - rec["sinn"], t_s)
    vres = sample_at(rec.t, rec["o1p"] - rec["o1n"], t_a)
    c1 = logic_levels(sample_at(rec.t, rec["s1c1"], t_a), vdd, "s1c1")
    c0 = logic_levels(sample_at(rec.t, rec["s1c0"], t_a), vdd, "s1c0")
    vcm = sample_at(rec.t, 0.5 * (rec["o1p"] + rec["o1n"]), t_a)
    return vin, vres, stage_d(c1, c0), vcm


# ---- bench figures -----------------------------------------------------------
def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise MeasureError("SIGNOFF_VDD is not set")
    vin, vres, d, vcm = levels_from_record(Record(os.path.join(folder, "residue.dat")), vdd)
    err, mean, worst = residue_error_mv(vin, vres, d)
    cm = common_mode_error_mv(vcm)
    print(f"err_mv = {err:.4f}")
    print(f"offset_mv = {abs(mean):.4f}")
    print(f"worst_vin_mv = {vin[worst] * 1e3:.2f}")
    print(f"cm_mv = {cm:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as e:
        sys.exit(f"residue: {e}")
