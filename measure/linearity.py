# ------------------------------------------------------------------------------
# linearity.py  Code-density INL and DNL, tone figures, over-range
# ------------------------------------------------------------------------------
import math

import numpy as np

from measure import spectrum
from measure.codes import BITS, VREF, MeasureError

WRAP_STEP = 128


def _codes(codes, bits, minimum):
    values = np.asarray(codes)
    if values.ndim != 1 or values.size < minimum:
        raise MeasureError(f"need a 1-D record of {minimum} or more codes, got shape {values.shape}")
    if values.dtype.kind == "f":
        if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
            raise MeasureError("codes must be whole numbers")
    elif values.dtype.kind not in "iu":
        raise MeasureError(f"codes must be integers, not {values.dtype}")
    values = values.astype(int)
    if values.min() < 0 or values.max() > 2 ** bits - 1:
        raise MeasureError(f"a code lies outside 0 .. {2 ** bits - 1}")
    return values


def worst(values):
    """Index and signed value of the largest magnitude, NaN entries skipped."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.any(np.isfinite(values)):
        raise MeasureError("worst: no finite value")
    index = int(np.nanargmax(np.abs(values)))
    return index, float(values[index])


# ---- code density ------------------------------------------------------------
# A sine that overdrives both ends fills the end codes, and the cumulative count below each
# transition gives its level through the arcsine distribution, T[k] = C - A cos(pi H[k] / S).
# The unknown A and C drop out of DNL and of the endpoint INL.

def code_density(codes, bits=BITS):
    """DNL and INL (LSB) of every code from a sine histogram, with the codes' counts.

    dnl[k] is the width of code k against the mean width of codes 1 .. 2^bits - 2, less one.
    inl[k] is the lower transition of code k against the line through the first and last
    transitions, positive when the transition lies high. The end codes have no width and the
    first code no lower transition, so those entries are NaN.
    """
    size = 2 ** bits
    values = _codes(codes, bits, 8 * size)
    counts = np.bincount(values, minlength=size)
    if counts[0] == 0 or counts[-1] == 0:
        raise MeasureError("the sine must overdrive both ends (codes 0 and the top code are empty)")

    below = np.cumsum(counts)[:-1]
    transitions = -np.cos(np.pi * below / values.size)
    widths = np.diff(transitions)
    lsb = (transitions[-1] - transitions[0]) / (size - 2)
    if not lsb > 0:
        raise MeasureError("code density: the transitions do not span the range")

    dnl = np.full(size, np.nan)
    dnl[1:-1] = widths / lsb - 1.0
    inl = np.full(size, np.nan)
    inl[1:] = (transitions - transitions[0]) / lsb - np.arange(size - 1)
    return {"dnl": dnl, "inl": inl, "counts": counts}


def missing_codes(dnl, threshold=-0.9):
    """Codes whose DNL lies at or below the threshold (a missing code reads -1)."""
    dnl = np.asarray(dnl, dtype=float)
    return [int(k) for k in np.nonzero(np.isfinite(dnl) & (dnl <= threshold))[0]]


# ---- tone figures ------------------------------------------------------------

def alias_bin(order, m, n):
    """Bin of the order-th harmonic of a tone in bin m, folded into 0 .. n/2."""
    k = (order * m) % n
    return min(k, n - k)


def tone_figures(codes, m, harmonics=9):
    """SNDR, SFDR (dB), ENOB (bits) and the largest spur's bin and harmonic order (0 if none)."""
    x = np.asarray(codes, dtype=float)
    sndr, sfdr = spectrum.sndr_db(x, m)
    n = len(x)
    power = np.abs(np.fft.rfft(x - np.mean(x))) ** 2
    if n % 2 == 0:
        power[-1] /= 2.0
    power[0] = 0.0
    power[m] = 0.0
    spur = int(np.argmax(power))
    order = next((h for h in range(2, harmonics + 1) if alias_bin(h, m, n) == spur), 0)
    return {"sndr_db": sndr, "sfdr_db": sfdr, "enob_bits": spectrum.enob(sndr),
            "spur_bin": spur, "spur_order": order}


def coherent_cycles(fraction, n):
    """Odd cycle count nearest fraction * n inside (0, n/2), for n a power of two."""
    if n < 8 or n & (n - 1):
        raise MeasureError(f"record length {n} is not a power of two of 8 or more")
    if not 0 < fraction <= 0.5:
        raise MeasureError(f"tone at {fraction} of the rate is not inside (0, 1/2]")
    m = int(round(fraction * n))
    if m % 2 == 0:
        m += -1 if m + 1 >= n // 2 else 1
    if not 0 < m < n // 2:
        raise MeasureError(f"no coherent tone at {fraction} of the rate in {n} samples")
    return m


# ---- over-range --------------------------------------------------------------
# A wrap is a jump of more than WRAP_STEP codes between neighbouring samples, or an input beyond
# full scale that reads in the other half of the range.

def overrange_figures(codes, vin, vref=VREF, bits=BITS, step=WRAP_STEP):
    """Clamp counts, wraps and missed clamps of a slow sine beyond full scale."""
    values = _codes(codes, bits, 2)
    vin = np.asarray(vin, dtype=float)
    if vin.shape != values.shape:
        raise MeasureError("over-range: codes and inputs differ in number")
    if not np.all(np.isfinite(vin)) or not vref > 0:
        raise MeasureError("over-range: input not finite or reference not positive")
    top = 2 ** bits - 1
    half = 2 ** (bits - 1)
    lsb = 2 * vref / 2 ** bits

    jumps = int(np.count_nonzero(np.abs(np.diff(values)) > step))
    wrong_end = int(np.count_nonzero((vin >= vref) & (values < half))
                    + np.count_nonzero((vin < -vref) & (values >= half)))
    beyond_high = vin >= vref + lsb
    beyond_low = vin < -vref - lsb
    missed = int(np.count_nonzero(beyond_high & (values != top))
                 + np.count_nonzero(beyond_low & (values != 0)))
    return {
        "clamp_low_count": int(np.count_nonzero(values == 0)),
        "clamp_high_count": int(np.count_nonzero(values == top)),
        "wrap_count": jumps + wrong_end,
        "jump_count": jumps,
        "wrong_end_count": wrong_end,
        "clamp_miss_count": missed,
        "beyond_low_count": int(np.count_nonzero(beyond_low)),
        "beyond_high_count": int(np.count_nonzero(beyond_high)),
    }


def tone_input(n, m, ampl, phase):
    """The samples of tb_model's +tone input: ampl sin(2 pi m k / n + phase)."""
    k = np.arange(n)
    return ampl * np.sin(2 * math.pi * m * k / n + phase)
