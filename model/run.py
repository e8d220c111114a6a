# ------------------------------------------------------------------------------
# run.py  Model bench: characterization, then SNDR and its breakdown
# ------------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches import deck  # noqa: E402
from measure import spectrum  # noqa: E402
from measure.codes import MeasureError  # noqa: E402
from model.char import char  # noqa: E402
from model.char.char import write_params  # noqa: E402

# coherent tone near 12.1 MHz at 25 MS/s, the same fraction of the rate at 40 MS/s
N, M, AMPL = 4096, 1983, 0.495
NOISE_SEED = 7
OFFSET_SEED = 3

# folder: characterization period, sampling rate, figure prefix
RATES = {"char25": (40e-9, 25e6, "sndr"), "char40": (25e-9, 40e6, "sndr40")}

# each contribution alone on otherwise ideal stages, then all of them
GAIN_KEYS = [f"{name}{k}" for k in range(1, 8) for name in ("g", "h", "e")]
THRESHOLD_KEYS = [f"th_hi{k}" for k in range(1, 8)] + [f"th_lo{k}" for k in range(1, 8)] + ["th8"]
TRACKING_KEYS = ["tau_lo", "tau_mid", "tau_hi"]
PARTS = ("quantization", "noise", "gain", "thresholds", "tracking")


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


# ==============================================================================
# Parameter sets
# ==============================================================================

def draw_thresholds(params, sigma, seed=OFFSET_SEED):
    """Every comparator threshold (two a stage and the final one) drawn about its characterized
    trip point with the measured sigma, from a fixed seed; returns the parameters and offsets."""
    if not sigma > 0 or not math.isfinite(sigma):
        raise MeasureError(f"comparator offset sigma {sigma} cannot be drawn from")
    offsets = sigma * np.random.default_rng(seed).standard_normal(len(THRESHOLD_KEYS))
    drawn = dict(params)
    for name, offset in zip(THRESHOLD_KEYS, offsets):
        drawn[name] = params[name] + float(offset)
    return drawn, dict(zip(THRESHOLD_KEYS, offsets.tolist()))


def largest_offset(offsets):
    """The drawn offset of largest magnitude, as a magnitude."""
    if not offsets:
        raise MeasureError("no comparator offsets were drawn")
    return max(abs(value) for value in offsets.values())


def ideal(params):
    """Gain 2, DAC step 1, full settling, thresholds at +/-Vref/4 and 0, no tracking lag."""
    flat = dict(params)
    vref = params["vref"]
    for k in range(1, 8):
        flat.update({f"g{k}": 2.0, f"h{k}": 1.0, f"e{k}": 0.0,
                     f"th_hi{k}": vref / 4, f"th_lo{k}": -vref / 4})
    flat.update({"th8": 0.0, "tau_lo": 0.0, "tau_mid": 0.0, "tau_hi": 0.0})
    return flat


def breakdown_sets(params, drawn):
    """(parameters, noise on) for each contribution alone and for the whole model."""
    base = ideal(params)

    def alone(source, keys):
        return dict(base, **{k: source[k] for k in keys})

    return {"quantization": (base, 0),
            "noise": (base, 1),
            "gain": (alone(params, GAIN_KEYS), 0),
            "thresholds": (alone(drawn, THRESHOLD_KEYS), 0),
            "tracking": (alone(params, TRACKING_KEYS), 0),
            "all": (drawn, 1)}


def check_noise(params):
    """Every stage's noise figure must be a positive number before a run with noise on."""
    for k in range(1, 8):
        value = params.get(f"n{k}")
        if value is None or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"stage {k} has no usable noise figure ({value})")


def tone_sndr(vvp, params_path, out, fs, noise):
    words = run_words(vvp, params_path, out, ["+tone", f"+n={N}", f"+m={M}", f"+ampl={AMPL}",
                                              f"+fs={fs}", f"+noise={noise}",
                                              f"+seed={NOISE_SEED}"])
    if len(words) != N:
        raise MeasureError(f"model gave {len(words)} words, {N} expected")
    spectrum.coherent_bin(N, fs, M * fs / N)
    return spectrum.sndr_db(words, M)[0]


# ==============================================================================
# The bench
# ==============================================================================

def bench(work, header, netlist, vdd, temp):
    start = time.time()
    chars = char.characterize_rates(work, header, netlist, vdd, temp,
                                    {folder: rate[0] for folder, rate in RATES.items()}, jobs=1)
    sigma, trips, spread_s = char.comparator_spread(os.path.join(work, "cmp_spread"), header,
                                                    netlist)
    char_s = time.time() - start

    start = time.time()
    vvp = compile_model(work)
    sndr = {}
    for folder, (_, fs, prefix) in RATES.items():
        params = chars[folder]
        check_noise(params)
        drawn, offsets = draw_thresholds(params, sigma)
        for part, (values, noise) in breakdown_sets(params, drawn).items():
            path = write_params(os.path.join(work, folder, f"{part}.params"), values)
            sndr[prefix, part] = tone_sndr(vvp, path, os.path.join(work, folder, f"{part}.txt"),
                                           fs, noise)
    model_s = time.time() - start
    seconds = {f"deck_{name}": value for name, value in chars["seconds"].items()}
    seconds.update({"deck_cmp_spread": spread_s, "characterization": char_s, "model": model_s})
    return chars, sigma, trips, offsets, sndr, seconds


def report(chars, sigma, trips, offsets, sndr, seconds):
    p25, p40 = chars["char25"], chars["char40"]
    print("Stages 2 to 6 take stage 1's gain, settling, thresholds and OTA noise (one drawn stage "
          "with the same next-stage load); stage 7 has its own with the final comparator and the "
          "dummy units. Every stage takes stage 1's sampling-network noise, driven from 100 ohm.")

    # stage figures
    for k in (1, 7):
        print(f"gain{k} = {p25[f'g{k}']:.5f}")
        print(f"dac_step{k} = {p25[f'h{k}']:.5f}")
        print(f"settle_err{k}_pct = {100 * p25[f'e{k}']:.4f}")
        print(f"settle40_err{k}_pct = {100 * p40[f'e{k}']:.4f}")
    print(f"th_hi_mv = {1e3 * p25['th_hi1']:.2f}")
    print(f"th_lo_mv = {1e3 * p25['th_lo1']:.2f}")
    print(f"th8_mv = {1e3 * p25['th8']:.2f}")
    print(f"tau_mid_ns = {1e9 * p25['tau_mid']:.4f}")
    print(f"tau_hi_ns = {1e9 * p25['tau_hi']:.4f}")

    # noise, referred to each stage's input
    print(f"sample_noise_uv = {1e6 * p25['noise_sample']:.1f}")
    print(f"ktc_uv = {1e6 * p25['noise_ktc']:.1f}")
    print(f"ota_noise_uv = {1e6 * p25['noise_ota1']:.1f}")
    print(f"ota7_noise_uv = {1e6 * p25['noise_ota7']:.1f}")
    for k in range(1, 8):
        print(f"n{k}_uv = {1e6 * p25[f'n{k}']:.1f}")

    # comparator offsets
    print(f"cmp_sigma_mv = {1e3 * sigma:.2f}")
    print(f"cmp_count = {len(trips)}")
    print(f"offset_max_mv = {1e3 * largest_offset(offsets):.2f}")

    # SNDR: each contribution alone, then the whole model
    for prefix in ("sndr", "sndr40"):
        for part in PARTS:
            print(f"{prefix}_{part}_db = {sndr[prefix, part]:.2f}")
        print(f"{prefix}_db = {sndr[prefix, 'all']:.2f}")

    for name, value in seconds.items():
        print(f"{name}_s = {value:.0f}")


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        sys.exit("model: SIGNOFF_DIR is not set")
    try:
        with open(os.environ["SIGNOFF_HEADER"]) as f:
            header = f.read()
        with open(os.environ["SIGNOFF_NETLIST"]) as f:
            netlist = f.read()
        figures = bench(work, header, netlist, float(os.environ["SIGNOFF_VDD"]),
                        float(os.environ["SIGNOFF_TEMP"]))
    except (MeasureError, deck.DeckError, KeyError, OSError, ValueError,
            subprocess.TimeoutExpired) as e:
        sys.exit(f"model: {e}")
    report(*figures)


if __name__ == "__main__":
    main()
