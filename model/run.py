"""model (command bench), and the model runs that conv uses for its agreement figure.

At one corner: characterizes the blocks (model/char/char.py) with the converter's clock (40 ns) and
with the stretch rate's (25 ns), then runs the real-number model (model/bilby_pipeline.sv) through
the correction logic in Icarus (model/tb_model.sv) on a coherent tone near 12.1 MHz:
N = 4096 samples, M = 1983 cycles (12.10 MHz at 25 MS/s; the same fraction of the rate at 40 MS/s),
0.495 V differential peak, noise on. Prints
    sndr_db        at 25 MS/s          sndr40_db      at 40 MS/s (stretch)
    sndr_quiet_db  at 25 MS/s with the noise off, and each parameter used (the breakdown)
The noise is the sampling networks' kT/C only; the OTA's noise is not in it yet.
"""
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches import deck  # noqa: E402
from measure import spectrum  # noqa: E402
from measure.codes import MeasureError  # noqa: E402
from model.char import char  # noqa: E402

N, M, AMPL = 4096, 1983, 0.495


def compile_model(work):
    vvp = os.path.join(work, "tb_model.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp,
                        os.path.join(ROOT, "model", "bilby_pipeline.sv"),
                        os.path.join(ROOT, "model", "tb_model.sv"),
                        os.path.join(ROOT, "rtl", "bilby_correct.sv")],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise MeasureError("iverilog failed on the model:\n" + r.stdout + r.stderr)
    return vvp


def run_words(vvp, params, out, args):
    """Run the model bench; returns the output words. Fails on any error or word mismatch."""
    cmd = ["vvp", "-n", vvp, f"+params={params}", f"+out={out}"] + args
    r = subprocess.run(cmd, capture_output=True, text=True, timeout=600)
    m = re.search(r"^word_mismatches = (\d+)$", r.stdout, re.M)
    if r.returncode != 0 or not m or "FATAL" in r.stdout.upper():
        raise MeasureError("model run failed:\n" + r.stdout + r.stderr)
    if int(m.group(1)) != 0:
        raise MeasureError(f"the logic disagreed with the formula on {m.group(1)} model words")
    words = np.loadtxt(out, dtype=int, ndmin=1)
    return words


def tone_sndr(vvp, params, work, fs, noise):
    out = os.path.join(work, f"words_{int(fs / 1e6)}_{noise}.txt")
    words = run_words(vvp, params, out, ["+tone", f"+n={N}", f"+m={M}", f"+ampl={AMPL}",
                                         f"+fs={fs}", f"+noise={noise}", "+seed=7"])
    if len(words) != N:
        raise MeasureError(f"model gave {len(words)} words, {N} expected")
    spectrum.coherent_bin(N, fs, M * fs / N)
    return spectrum.sndr_db(words, M)[0]


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        sys.exit("model: SIGNOFF_DIR is not set")
    try:
        with open(os.environ["SIGNOFF_HEADER"]) as f:
            header = f.read()
        with open(os.environ["SIGNOFF_NETLIST"]) as f:
            netlist = f.read()
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        p25 = char.characterize(os.path.join(work, "char25"), header, netlist, vdd, temp, 40e-9)
        p40 = char.characterize(os.path.join(work, "char40"), header, netlist, vdd, temp, 25e-9)
        vvp = compile_model(work)
        s25 = tone_sndr(vvp, os.path.join(work, "char25", "model.params"), work, 25e6, 1)
        quiet = tone_sndr(vvp, os.path.join(work, "char25", "model.params"), work, 25e6, 0)
        s40 = tone_sndr(vvp, os.path.join(work, "char40", "model.params"), work, 40e6, 1)
    except (MeasureError, deck.DeckError, KeyError, OSError) as e:
        sys.exit(f"model: {e}")
    print(f"gain = {p25['g1']:.5f}")
    print(f"dac_step = {p25['h1']:.5f}")
    print(f"settle_err_pct = {100 * p25['e1']:.4f}")
    print(f"settle40_err_pct = {100 * p40['e1']:.4f}")
    print(f"th_hi_mv = {1e3 * p25['th_hi1']:.2f}")
    print(f"th_lo_mv = {1e3 * p25['th_lo1']:.2f}")
    print(f"th8_mv = {1e3 * p25['th8']:.2f}")
    print(f"tau_mid_ns = {1e9 * p25['tau_mid']:.4f}")
    print(f"tau_hi_ns = {1e9 * p25['tau_hi']:.4f}")
    print(f"ktc_uv = {1e6 * p25['n1']:.1f}")
    print(f"sndr_quiet_db = {quiet:.2f}")
    print(f"sndr_db = {s25:.2f}")
    print(f"sndr40_db = {s40:.2f}")


if __name__ == "__main__":
    main()
