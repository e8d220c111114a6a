# ------------------------------------------------------------------------------
# plots.py  The datasheet's plots from a signoff run's output
# ------------------------------------------------------------------------------
"""usage: python3 doc/plots.py build/signoff/adc/spec"""
import glob
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.codes import Record  # noqa: E402
from measure.residue import levels_from_record  # noqa: E402
from measure import spectrum  # noqa: E402

DOCS = os.path.join(ROOT, "doc")


def need(pattern):
    hits = sorted(glob.glob(pattern))
    if not hits:
        sys.exit(f"plots: nothing matches {pattern}")
    return hits[0]


def conv_plot(spec):
    path = need(os.path.join(spec, "conv", "tt", "conv_codes.csv"))
    d = np.genfromtxt(path, delimiter=",", names=True)
    fig, ax = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    ax[0].plot(d["sample"], d["ideal"], "k.", label="ideal")
    ax[0].plot(d["sample"], d["code"], "r+", label="transistors")
    ax[0].plot(d["sample"], d["model"], "bx", ms=4, label="model")
    ax[0].set_ylabel("code")
    ax[0].legend(fontsize=8)
    ax[1].stem(d["sample"], d["error_lsb"], basefmt="k-")
    ax[1].set_ylabel("code - ideal (LSB)")
    ax[1].set_xlabel("sample")
    fig.suptitle("Whole converter, 3.25 MHz full-scale sine, tt (transistors, schematic)", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(DOCS, "conv_codes.png"), dpi=90)


def residue_plot(spec):
    src = need(os.path.join(spec, "residue", "tt*", "residue.dat"))
    rec = Record(src)
    vdd = 1.8
    vin, vres, _, _ = levels_from_record(rec, vdd)
    x = np.linspace(-0.5, 0.5, 401)
    d = np.where(x > 0.125, 1, np.where(x > -0.125, 0, -1))
    fig, ax = plt.subplots(figsize=(6, 4))
    ax.plot(x, 2 * x - d * 0.5, "k-", lw=0.8, label="2 vin - D Vref")
    ax.plot(vin, vres, "ro", ms=4, label="stage 1")
    ax.set_xlabel("differential input (V)")
    ax.set_ylabel("residue at end of amplification (V)")
    ax.legend(fontsize=8)
    ax.set_title(f"First-stage residue, {os.path.basename(os.path.dirname(src))} (transistors, schematic)", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(DOCS, "residue.png"), dpi=90)


def spectrum_plot(spec):
    words = np.loadtxt(need(os.path.join(spec, "model", "ss_hot", "char25", "all.txt")))
    n, m = len(words), 1983
    s, sfdr = spectrum.sndr_db(words, m)
    p = np.abs(np.fft.rfft(words - words.mean())) ** 2
    p = 10 * np.log10(p / p.max() + 1e-20)
    f = np.arange(len(p)) * 25.0 / n
    fig, ax = plt.subplots(figsize=(7, 3.5))
    ax.plot(f, p, "b-", lw=0.5)
    ax.set_ylim(-120, 5)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dBc")
    ax.set_title(f"Model, 25 MS/s, 12.10 MHz, slow-hot parameters, noise and drawn offsets: SNDR {s:.1f} dB, SFDR {sfdr:.1f} dB",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(DOCS, "model_spectrum.png"), dpi=90)


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    spec = sys.argv[1]
    conv_plot(spec)
    residue_plot(spec)
    spectrum_plot(spec)


if __name__ == "__main__":
    main()
