# ------------------------------------------------------------------------------
# test_spectrum.py  Known answers of the spectrum measurement
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import spectrum as ms


def test_coherent_bin():
    assert ms.coherent_bin(100, 25e6, 3.25e6) == 13
    with pytest.raises(ms.MeasureError):
        ms.coherent_bin(100, 25e6, 3.3e6)       # not whole cycles
    with pytest.raises(ms.MeasureError):
        ms.coherent_bin(100, 25e6, 5e6)         # 20 cycles share a factor with 100


def test_sndr_known_noise():
    n, m = 4096, 1021
    k = np.arange(n)
    tone = np.sin(2 * np.pi * m * k / n)
    # a second tone 40 dB down: SNDR 40 dB, SFDR 40 dB
    x = tone + 0.01 * np.sin(2 * np.pi * 3 * m * k / n + 0.3)
    s, sfdr = ms.sndr_db(x, m)
    assert s == pytest.approx(40.0, abs=0.1)
    assert sfdr == pytest.approx(40.0, abs=0.1)
    # doubling the disturbance costs 6 dB, not 3 or 12
    s2, _ = ms.sndr_db(tone + 0.02 * np.sin(2 * np.pi * 3 * m * k / n + 0.3), m)
    assert s - s2 == pytest.approx(6.02, abs=0.05)


def test_ideal_8bit_quantizer_near_theory():
    n, m = 4096, 1021
    x = 0.5 * np.sin(2 * np.pi * m * np.arange(n) / n)
    q = np.clip(np.floor((x / 0.5 + 1) * 128), 0, 255)
    s, _ = ms.sndr_db(q, m)
    assert 48.5 < s < 50.5                      # 6.02*8 + 1.76 = 49.9 dB
    assert ms.enob(s) == pytest.approx((s - 1.76) / 6.02)


def test_garbled_records_fail():
    with pytest.raises(ms.MeasureError):
        ms.sndr_db([1.0, 2.0], 1)
    with pytest.raises(ms.MeasureError):
        ms.sndr_db(np.r_[np.zeros(63), np.nan], 5)
    with pytest.raises(ms.MeasureError):
        ms.sndr_db(np.zeros(64), 5)
    # a clean tone has no floor to speak of
    assert ms.sndr_db(np.sin(2 * np.pi * 5 * np.arange(64) / 64), 5)[0] > 200
