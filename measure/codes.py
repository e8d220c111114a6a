# ------------------------------------------------------------------------------
# codes.py  Converter codes against the ideal transfer
# ------------------------------------------------------------------------------

import math

import numpy as np

VREF = 0.5
BITS = 8


class MeasureError(Exception):
    """A measurement that cannot be made: missing or garbled input. Never a pass."""


# ---- ideal transfer ----------------------------------------------------------
def ideal_code(v, vref=VREF):
    """Ideal code of a differential input v (volts, scalar or array)."""
    v = np.asarray(v, dtype=float)
    if not np.all(np.isfinite(v)):
        raise MeasureError("input voltage is not finite")
    if not vref > 0:
        raise MeasureError("reference must be positive")
    return np.clip(np.floor((v / vref + 1.0) * 2 ** (BITS - 1)), 0, 2 ** BITS - 1).astype(int)


# ---- waveforms ---------------------------------------------------------------
def crossings(t, y, level, edge):
    """Times where y crosses level, by linear interpolation. edge: 'rise' or 'fall'."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.ndim != 1 or len(t) < 2:
        raise MeasureError("crossings: time and signal must be equal 1-D arrays of 2 or more")
    if edge == "rise":
        idx = np.nonzero((y[:-1] < level) & (y[1:] >= level))[0]
    elif edge == "fall":
        idx = np.nonzero((y[:-1] > level) & (y[1:] <= level))[0]
    else:
        raise MeasureError(f"crossings: edge must be 'rise' or 'fall', not {edge!r}")
    y0, y1 = y[idx], y[idx + 1]
    return t[idx] + (level - y0) / (y1 - y0) * (t[idx + 1] - t[idx])


def sample_at(t, y, when):
    """y interpolated at the times `when`; every time must lie inside the record."""
    t = np.asarray(t, dtype=float)
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if len(when) and (when.min() < t[0] or when.max() > t[-1]):
        raise MeasureError("sample_at: a time lies outside the record")
    return np.interp(when, t, np.asarray(y, dtype=float))


def logic_levels(values, vhigh, name):
    """Analog copies of logic nets (0 .. vhigh) to 0/1; a level between 20% and 80% is garbled."""
    v = np.asarray(values, dtype=float) / vhigh
    bad = (v > 0.2) & (v < 0.8)
    if np.any(bad) or not np.all(np.isfinite(v)):
        raise MeasureError(f"{name}: a logic level is neither 0 nor 1")
    return (v >= 0.5).astype(int)


def words(bits_msb_first):
    """Rows of bits (MSB first), shape (nbits, n) of 0/1, to integer words."""
    b = np.asarray(bits_msb_first, dtype=int)
    w = np.zeros(b.shape[1], dtype=int)
    for row in b:
        w = (w << 1) | row
    return w


def code_errors(vin, codes, vref=VREF):
    """Signed code error (codes - ideal) and its largest magnitude."""
    codes = np.asarray(codes, dtype=int)
    ideal = ideal_code(vin, vref)
    if codes.shape != ideal.shape or codes.size == 0:
        raise MeasureError("code_errors: codes and inputs differ in number, or are empty")
    err = codes - ideal
    return err, int(np.max(np.abs(err)))


# ---- run record --------------------------------------------------------------
class Record:
    """One linearized transistor run (ngspice wrdata, wr_singlescale, wr_vecnames)."""

    def __init__(self, path):
        try:
            with open(path) as f:
                header = f.readline().split()
        except OSError as e:
            raise MeasureError(f"no run record: {e}") from e
        if not header:
            raise MeasureError("run record has no header")
        try:
            data = np.loadtxt(path, skiprows=1, ndmin=2)
        except ValueError as e:
            raise MeasureError(f"run record is garbled: {e}") from e
        # wrdata with wr_singlescale and wr_vecnames: one time column, then one a vector
        if header[0].lower() != "time" or data.shape[1] != len(header) or data.shape[0] < 2:
            raise MeasureError("run record columns do not match its header")
        self.t = data[:, 0]
        self.v = {name.lower(): data[:, i] for i, name in enumerate(header) if i > 0}

    def __getitem__(self, name):
        try:
            return self.v[name.lower()]
        except KeyError:
            raise MeasureError(f"run record has no column {name!r}") from None


# ---- figures -----------------------------------------------------------------
def converter_figures(rec, vdd, period, latency, first, count, vref=VREF):
    """The conv bench's figures and per-sample arrays, over count samples from index first."""
    half = vdd / 2.0
    t_s = crossings(rec.t, rec["pse1"], half, "fall")      # stage-1 sampling instants
    t_r = crossings(rec.t, rec["dclk"], half, "rise")      # logic clock edges
    t_f = crossings(rec.t, rec["dclk"], half, "fall")
    if len(t_s) < first + count:
        raise MeasureError(f"only {len(t_s)} sampling instants; {first + count} needed")
    t_s = t_s[first:first + count]
    vin = sample_at(rec.t, rec["sinp"] - rec["sinn"], t_s)
    # each sample belongs to the period begun by the last dclk rising edge before it
    k = np.searchsorted(t_r, t_s) - 1
    if np.any(k < 0) or np.any(k + latency >= len(t_r)):
        raise MeasureError("a sample has no dclk edge before it or no word after its latency")
    t_word = t_r[k + latency] + period / 2.0
    bits = [logic_levels(sample_at(rec.t, rec[f"d{b}"], t_word), 1.0, f"d{b}")
            for b in range(BITS - 1, -1, -1)]
    codes = words(bits)
    err, worst = code_errors(vin, codes, vref)
    # stage codes where the logic captures them: odd stages at dclk rise, even stages at dclk fall
    window = (t_s[0], t_s[-1] + period)
    code11 = 0
    for stage in range(1, 8):
        edges = t_r if stage % 2 == 1 else t_f
        edges = edges[(edges > window[0]) & (edges < window[1])]
        c1 = logic_levels(sample_at(rec.t, rec[f"c{2 * stage - 1}"], edges), vdd, f"c{2 * stage - 1}")
        c0 = logic_levels(sample_at(rec.t, rec[f"c{2 * stage - 2}"], edges), vdd, f"c{2 * stage - 2}")
        code11 += int(np.sum(c1 & c0))
    # mean supply power over the counted samples
    sel = (rec.t >= t_s[0]) & (rec.t <= t_s[0] + count * period)
    if np.count_nonzero(sel) < 10:
        raise MeasureError("too few points in the power window")
    ivdd = rec["ivdd"][sel]
    power_mw = vdd * float(np.trapezoid(ivdd, rec.t[sel]) / (rec.t[sel][-1] - rec.t[sel][0])) * 1e3
    if not math.isfinite(power_mw) or power_mw <= 0:
        raise MeasureError(f"supply power is not positive: {power_mw}")
    return {
        "code_err_lsb": worst,
        "code11_count": code11,
        "power_mw": power_mw,
        "latency": latency,
        "t_s": t_s,
        "vin": vin,
        "codes": codes,
        "ideal": ideal_code(vin, vref),
        "err": err,
    }


def tracking_lag(t, vdiff, t_s, codes, vref=VREF, span=(-1.0e-9, 2.0e-9), step=0.01e-9):
    """Lag of the held sample behind the input at the sampling instants, in seconds."""
    # A diagnostic, the ideal instant of the rows is never moved: the shift d that fits the codes'
    # mid-points best (least squares, in LSB) to the input at t_s - d. Positive is an earlier input.
    codes = np.asarray(codes, dtype=float)
    t_s = np.asarray(t_s, dtype=float)
    if codes.shape != t_s.shape or codes.size < 4:
        raise MeasureError("tracking_lag: codes and instants differ in number, or are too few")
    full = 2 ** BITS - 1
    inside = (codes > 0) & (codes < full)
    if np.count_nonzero(inside) < 4:
        raise MeasureError("tracking_lag: too few codes inside the range")
    shifts = np.arange(span[0], span[1] + step / 2, step)
    cost = []
    for d in shifts:
        v = sample_at(t, vdiff, t_s[inside] - d)
        exact = (v / vref + 1.0) * 2 ** (BITS - 1)
        cost.append(float(np.mean((codes[inside] + 0.5 - exact) ** 2)))
    best = int(np.argmin(cost))
    if best in (0, len(shifts) - 1):
        raise MeasureError("tracking_lag: the best shift lies at an end of the span")
    return float(shifts[best])
