# ------------------------------------------------------------------------------
# spectrum.py  SNDR, SFDR and ENOB of a coherent record
# ------------------------------------------------------------------------------

import math

import numpy as np

from measure.codes import MeasureError


def coherent_bin(n, fs, fin):
    """The bin of a coherent tone; fails unless fin * n / fs is a whole number coprime with n."""
    m = fin * n / fs
    if abs(m - round(m)) > 1e-6:
        raise MeasureError(f"tone is not coherent: {m} cycles in {n} samples")
    m = int(round(m))
    if m <= 0 or m >= n / 2 or math.gcd(m, n) != 1:
        raise MeasureError(f"tone bin {m} is not inside (0, N/2) or shares a factor with N = {n}")
    return m


def sndr_db(x, m):
    """SNDR of record x with its tone in bin m, in dB; also SFDR (dB) as a second value."""
    # coherent record, no window: the tone is bin m, DC bin 0, every other bin up to N/2 is noise
    # and distortion, SNDR = 10 log10(P_signal / P_rest)
    x = np.asarray(x, dtype=float)
    n = len(x)
    if n < 8 or not np.all(np.isfinite(x)):
        raise MeasureError("record too short or not finite")
    if not 0 < m < n / 2:
        raise MeasureError("tone bin outside (0, N/2)")
    spec = np.abs(np.fft.rfft(x - np.mean(x))) ** 2
    spec[1:] *= 2.0
    if n % 2 == 0:
        spec[-1] /= 2.0
    p_sig = spec[m]
    rest = np.delete(spec[1:], m - 1)
    p_rest = float(np.sum(rest))
    if p_sig <= 0:
        raise MeasureError("no tone in the record")
    if p_rest <= 0:
        return math.inf, math.inf
    return 10 * math.log10(p_sig / p_rest), 10 * math.log10(p_sig / float(np.max(rest)))


def enob(sndr):
    return (sndr - 1.76) / 6.02
