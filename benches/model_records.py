#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_records.py  Long model records at four corners, written to doc/
# ------------------------------------------------------------------------------
import argparse
import glob
import json
import math
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from benches import deck  # noqa: E402
from measure import linearity  # noqa: E402
from measure.codes import VREF, MeasureError, ideal_code  # noqa: E402
from model import run as model_run  # noqa: E402
from model.char import char  # noqa: E402

BENCH = "model_records"
CONFIG = "signoff/adc.toml"
CORNERS = "tt,ss_hot,ss_cold,ff_cold"
OUT = os.path.join("build", "records", BENCH)
RECORD = "model_records.json"
DOCUMENT = os.path.join("doc", "model-records.md")
JOBS = os.environ.get("RUNS_JOBS", "2")

# ---- stimuli -----------------------------------------------------------------
# rate (MS/s): characterization period
RATES = {25: 40e-9, 40: 25e-9}

# tb_model's +tone sine starts at 0.3 rad, and the over-range record rebuilds its input from it
TONE_PHASE = 0.3

# about 1 MHz, 2% beyond full scale so that both end codes fill. tb_model takes at most 65536
# samples a run, so four runs with their own noise seeds make one histogram of 262144.
DENSITY = {"rate": 25, "n": 65536, "m": 2621, "ampl": 0.51, "seeds": (11, 12, 13, 14)}
SWEEP = {"n": 4096, "ampl": 0.495, "seed": 7,
         "fractions": (0.02, 0.08, 0.15, 0.22, 0.29, 0.36, 0.43, 0.49)}
OVERRANGE = {"rate": 25, "n": 4096, "m": 3, "ampl": 0.55, "seed": 5}

# one characterization deck at a time, so that -j alone sets the load on the machine
CHAR_JOBS = 1

# an in-range sample further than this from the ideal code means the input was not rebuilt
REBUILD_LIMIT_LSB = 32


# ---- the command bench, once a corner ----------------------------------------

def tone_words(vvp, work, rate, name, n, m, ampl, seed):
    params = os.path.join(work, f"char{rate}", "model.params")
    out = os.path.join(work, f"{name}.txt")
    words = model_run.run_words(vvp, params, out, [
        "+tone", f"+n={n}", f"+m={m}", f"+ampl={ampl}", f"+fs={rate * 1e6:.1f}",
        "+noise=1", f"+seed={seed}"])
    if len(words) != n:
        raise MeasureError(f"{name}: the model gave {len(words)} words, {n} expected")
    return words


def listed(values):
    return [None if not math.isfinite(v) else round(float(v), 5) for v in values]


def characterize(work, header, netlist, vdd, temp):
    """Parameters at both rates in work/char25 and work/char40, by rate; the rates share their
    long run, trip points, on-resistance and noise decks."""
    folders = {f"char{rate}": period for rate, period in RATES.items()}
    result = char.characterize_rates(work, header, netlist, vdd, temp, folders, jobs=CHAR_JOBS)
    return {rate: result[f"char{rate}"] for rate in RATES}


def model_runs(vvp, work, record):
    """Every model record from the parameters in work/char25 and work/char40; the figures."""
    figures = {}

    # code density
    words = np.concatenate([tone_words(vvp, work, DENSITY["rate"], f"density{seed}", DENSITY["n"],
                                       DENSITY["m"], DENSITY["ampl"], seed)
                            for seed in DENSITY["seeds"]])
    density = linearity.code_density(words)
    inl_code, inl = linearity.worst(density["inl"])
    dnl_code, dnl = linearity.worst(density["dnl"])
    missing = linearity.missing_codes(density["dnl"])
    figures.update({"inl_max_lsb": abs(inl), "inl_max_code": inl_code,
                    "dnl_max_lsb": abs(dnl), "dnl_max_code": dnl_code,
                    "missing_code_count": len(missing)})
    record["density"] = {"inl": listed(density["inl"]), "dnl": listed(density["dnl"]),
                         "counts": density["counts"].tolist(), "missing": missing,
                         "inl_signed": inl, "dnl_signed": dnl}

    # over-range
    words = tone_words(vvp, work, OVERRANGE["rate"], "overrange", OVERRANGE["n"],
                       OVERRANGE["m"], OVERRANGE["ampl"], OVERRANGE["seed"])
    vin = linearity.tone_input(OVERRANGE["n"], OVERRANGE["m"], OVERRANGE["ampl"], TONE_PHASE)
    inside = np.abs(vin) < 0.9 * VREF
    rebuild = int(np.max(np.abs(words[inside] - ideal_code(vin[inside]))))
    if rebuild > REBUILD_LIMIT_LSB:
        raise MeasureError(f"over-range: in-range codes lie {rebuild} LSB from the rebuilt "
                           "input, so its phase or amplitude is not the bench's")
    overrange = linearity.overrange_figures(words, vin)
    figures.update({k: overrange[k] for k in
                    ("clamp_low_count", "clamp_high_count", "wrap_count", "clamp_miss_count")})
    record["overrange"] = dict(overrange, inrange_err_max_lsb=rebuild,
                               codes=words.tolist(), vin=listed(vin))

    # SNDR, SFDR and ENOB against frequency
    record["sweep"] = {}
    for rate in RATES:
        rows = []
        for i, fraction in enumerate(SWEEP["fractions"], start=1):
            m = linearity.coherent_cycles(fraction, SWEEP["n"])
            words = tone_words(vvp, work, rate, f"tone{rate}_{i}", SWEEP["n"], m,
                               SWEEP["ampl"], SWEEP["seed"])
            row = linearity.tone_figures(words, m)
            row.update({"m": m, "fin_mhz": m * rate / SWEEP["n"]})
            rows.append(row)
        record["sweep"][rate] = rows
        figures.update({f"sndr{rate}_min_db": min(r["sndr_db"] for r in rows),
                        f"sfdr{rate}_min_db": min(r["sfdr_db"] for r in rows),
                        f"enob{rate}_min_bits": min(r["enob_bits"] for r in rows)})
    for rate, rows in record["sweep"].items():
        for i, row in enumerate(rows, start=1):
            figures.update({f"fin{rate}_{i}_mhz": row["fin_mhz"],
                            f"sndr{rate}_{i}_db": row["sndr_db"],
                            f"sfdr{rate}_{i}_db": row["sfdr_db"],
                            f"enob{rate}_{i}_bits": row["enob_bits"]})
    return figures


def bench():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        sys.exit(f"{BENCH}: SIGNOFF_DIR is not set")
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""),
              "process": os.environ.get("SIGNOFF_PROCESS", ""),
              "vdd": os.environ.get("SIGNOFF_VDD", ""),
              "temp": os.environ.get("SIGNOFF_TEMP", "")}
    try:
        with open(os.environ["SIGNOFF_HEADER"]) as f:
            header = f.read()
        with open(os.environ["SIGNOFF_NETLIST"]) as f:
            netlist = f.read()
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])

        # block characterization at both rates
        start = time.time()
        record["params"] = {}
        for rate, params in characterize(work, header, netlist, vdd, temp).items():
            record["params"][rate] = {k: float(v) for k, v in params.items()
                                      if isinstance(v, (int, float))}
        record["char_s"] = round(time.time() - start, 1)

        start = time.time()
        figures = model_runs(model_run.compile_model(work), work, record)
        record["model_s"] = round(time.time() - start, 1)
    except (MeasureError, deck.DeckError, KeyError, OSError, ValueError,
            subprocess.TimeoutExpired) as e:
        sys.exit(f"{BENCH}: {e}")

    record["figures"] = figures
    with open(os.path.join(work, RECORD), "w") as f:
        json.dump(record, f)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")


# ---- the record run ----------------------------------------------------------

def git_state():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "model", "measure", "rtl",
                              "ip", "layout", "benches", "signoff"],
                             cwd=ROOT, capture_output=True, text=True).stdout.split("\n")
    return head or "unknown", sorted(line[3:] for line in changed if line.strip())


def inputs():
    """Hashes of every file that the records read: model, decks, cells, measurement, logic."""
    import hashlib
    paths = []
    for folder in ("model", "measure", "rtl", "ip", os.path.join("build", "merged")):
        for base, _, names in os.walk(os.path.join(ROOT, folder)):
            paths += [os.path.join(base, n) for n in names if not n.endswith((".pyc", ".vvp"))]
    paths += [os.path.join(ROOT, "benches", n) for n in ("model_records.py", "deck.py")]
    paths.append(os.path.join(ROOT, CONFIG))
    hashes = {}
    for path in sorted(paths):
        if "__pycache__" in path:
            continue
        with open(path, "rb") as f:
            hashes[os.path.relpath(path, ROOT)] = hashlib.sha1(f.read()).hexdigest()
    return hashes


def record_run():
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNERS, "--samples", "0",
               "-j", JOBS, "--out", OUT]
    head, changed = git_state()
    before = inputs()
    started = time.strftime("%Y-%m-%d %H:%M %Z")
    start = time.time()
    r = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    after = inputs()
    moved = sorted(p for p in set(before) | set(after) if before.get(p) != after.get(p))
    run = {"command": " ".join(command), "started": started,
           "seconds": round(time.time() - start), "exit": r.returncode,
           "output": (r.stdout + r.stderr).strip(), "commit": head, "changed": changed,
           "moved": moved}
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    with open(os.path.join(ROOT, OUT, "run.json"), "w") as f:
        json.dump(run, f)
    print(run["output"], flush=True)
    return run


def corner_records():
    records = {}
    for path in glob.glob(os.path.join(ROOT, OUT, "spec", BENCH, "*", RECORD)):
        with open(path) as f:
            records[os.path.basename(os.path.dirname(path))] = json.load(f)
    order = CORNERS.split(",")
    return {c: records[c] for c in order if c in records}


# ---- plots -------------------------------------------------------------------

def plots(records, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = dict(zip(CORNERS.split(","), ("k", "tab:red", "tab:blue", "tab:green")))
    tag = f"model, run of {run['started']}"
    written = []

    fig, ax = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    for corner, rec in records.items():
        codes = np.arange(len(rec["density"]["dnl"]))
        dnl = np.array([np.nan if v is None else v for v in rec["density"]["dnl"]])
        inl = np.array([np.nan if v is None else v for v in rec["density"]["inl"]])
        ax[0].plot(codes, dnl, lw=0.8, color=colours.get(corner), label=corner)
        ax[1].plot(codes, inl, lw=0.8, color=colours.get(corner), label=corner)
    ax[0].set_ylabel("DNL (LSB)")
    ax[1].set_ylabel("INL (LSB)")
    ax[1].set_xlabel("code")
    ax[0].legend(fontsize=8, ncol=4)
    for a in ax:
        a.grid(alpha=0.3)
    samples = len(DENSITY["seeds"]) * DENSITY["n"]
    fig.suptitle(f"Code-density DNL and INL at 25 MS/s, {samples} samples ({tag})", fontsize=9)
    fig.tight_layout()
    written.append(save(fig, "model_inl_dnl.png"))

    fig, ax = plt.subplots(1, 2, figsize=(8, 5), sharey=True)
    for a, rate in zip(ax, RATES):
        for corner, rec in records.items():
            rows = rec["sweep"][str(rate)]
            fin = [r["fin_mhz"] for r in rows]
            a.plot(fin, [r["sndr_db"] for r in rows], "o-", ms=3, color=colours.get(corner),
                   label=f"SNDR {corner}")
            a.plot(fin, [r["sfdr_db"] for r in rows], "s--", ms=3, color=colours.get(corner),
                   label=f"SFDR {corner}")
        a.set_title(f"{rate} MS/s", fontsize=9)
        a.set_xlabel("input frequency (MHz)")
        a.set_xlim(0, rate / 2)
        a.grid(alpha=0.3)
    ax[0].set_ylabel("dB")
    ax[1].legend(fontsize=7, ncol=2)
    fig.suptitle(f"SNDR and SFDR against input frequency, 0.495 V peak ({tag})", fontsize=9)
    fig.tight_layout()
    written.append(save(fig, "model_sndr_sfdr.png"))

    fig, ax = plt.subplots(2, 1, figsize=(8, 5), sharex=True, height_ratios=(2, 1))
    v = np.linspace(-OVERRANGE["ampl"], OVERRANGE["ampl"], 1101)
    ax[0].plot(v, ideal_code(v), "-", lw=0.6, color="grey", label="ideal", zorder=0)
    for corner, rec in records.items():
        over = rec["overrange"]
        vin = np.array(over["vin"])
        codes = np.array(over["codes"])
        ax[0].plot(vin, codes, ".", ms=2, color=colours.get(corner), label=corner)
        ax[1].plot(vin, codes - ideal_code(vin), ".", ms=2, color=colours.get(corner))
    for a in ax:
        for edge in (-VREF, VREF):
            a.axvline(edge, ls=":", color="grey")
        a.grid(alpha=0.3)
    ax[0].set_ylabel("code")
    ax[1].set_ylabel("code - ideal (LSB)")
    ax[1].set_xlabel("differential input (V)")
    ax[0].legend(fontsize=8, markerscale=4)
    fig.suptitle(f"Slow sine 10% beyond full scale at 25 MS/s ({tag})", fontsize=9)
    fig.tight_layout()
    written.append(save(fig, "model_overrange.png"))
    plt.close("all")
    return written


def save(fig, name):
    fig.savefig(os.path.join(ROOT, "doc", name), dpi=100)
    return name


# ---- document ----------------------------------------------------------------

def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|"]
    lines += ["| " + " | ".join(str(c) for c in row) + " |" for row in rows]
    return lines + [""]


def document(run):
    records = corner_records()
    asked = CORNERS.split(",")
    absent = [c for c in asked if c not in records]
    pictures = plots(records, run) if records else []
    date = run["started"]
    out = [
        "# Model records", "",
        "The real-number model of the converter (model/bilby_pipeline.sv with the correction logic",
        "rtl/bilby_correct.sv, in Icarus through model/tb_model.sv) takes its parameters from the",
        "block characterization decks of model/char, run at each corner on the cells that",
        "signoff/adc.toml lists. This document holds the model's long records, which no row of the signoff",
        "configuration uses: code-density linearity, SNDR, SFDR and ENOB against input frequency,",
        "and the response to an input beyond full scale. Every figure comes from the model, not from",
        "a transistor run.", "",
        f"Generated by `python3 benches/model_records.py` outside CI, from the run of {date}",
        f"(`{run['command']}`, {run['seconds'] / 60:.0f} min wall, exit {run['exit']}).", "",
        "## 1. Conditions", "",
        "Each corner characterizes the blocks with the 40 ns period of 25 MS/s and with the 25 ns",
        "period of 40 MS/s, and then runs the model on the stimuli below. Noise is on in every run,",
        "with a fixed seed. Full scale is 0.5 V differential peak (Vref).", "",
    ]
    sweep_m = [linearity.coherent_cycles(f, SWEEP["n"]) for f in SWEEP["fractions"]]
    out += table(
        ["record", "rate (MS/s)", "samples", "input", "peak (V)", "seed"],
        [["code density", DENSITY["rate"], f"{len(DENSITY['seeds'])} x {DENSITY['n']}",
          f"{DENSITY['m']} cycles ({DENSITY['m'] * DENSITY['rate'] / DENSITY['n']:.3f} MHz)",
          DENSITY["ampl"], ", ".join(str(seed) for seed in DENSITY["seeds"])],
         ["frequency sweep", "25 and 40", SWEEP["n"],
          f"{len(sweep_m)} tones of {', '.join(str(m) for m in sweep_m)} cycles", SWEEP["ampl"],
          SWEEP["seed"]],
         ["over-range", OVERRANGE["rate"], OVERRANGE["n"],
          f"{OVERRANGE['m']} cycles ({OVERRANGE['m'] * OVERRANGE['rate'] / OVERRANGE['n'] * 1e3:.1f} kHz)",
          OVERRANGE["ampl"], OVERRANGE["seed"]]])

    out += ["The corners and the time each took are listed below.", ""]
    rows = []
    for corner in asked:
        rec = records.get(corner)
        if rec is None:
            rows.append([corner, "", "", "", "failed, no record", ""])
            continue
        rows.append([corner, rec["process"], rec["vdd"], rec["temp"],
                     f"{rec['char_s'] / 60:.1f}", f"{rec['model_s'] / 60:.1f}"])
    out += table(["corner", "process", "VDD (V)", "temp (C)", "characterization (min)",
                  "model runs (min)"], rows)

    out += ["Stage 1's characterized parameters, as the model read them, are listed below.", ""]
    rows = []
    for corner, rec in records.items():
        for rate in RATES:
            p = rec["params"].get(str(rate), {})
            rows.append([corner, rate, param(p, "g1", 1, 4), param(p, "e1", 100, 3),
                         param(p, "th_hi1", 1e3, 2), param(p, "th_lo1", 1e3, 2),
                         param(p, "n1", 1e6, 1)])
    out += table(["corner", "rate (MS/s)", "gain g1", "settling error e1 (%)", "th_hi1 (mV)",
                  "th_lo1 (mV)", "noise n1 (uV rms)"], rows)

    # static linearity
    out += ["## 2. Static linearity", "",
            "DNL and INL come from the histogram of the code-density record with the arcsine",
            "correction, which makes them independent of the sine's amplitude and offset. DNL is each",
            "code's width against the mean width of codes 1 to 254, less one. INL is each code's lower",
            "transition against the line through the first and last transitions, positive when the",
            "transition lies high. A missing code reads a DNL of -1 (listed at -0.9 or below)."]
    least = min_center(records)
    if least:
        out += [f"The least-filled code holds {least} samples, so one sample is {1 / least:.4f} LSB of DNL."]
    out += ["",
            "The largest magnitudes at each corner are listed below, with the code where each occurs",
            "and its sign.", ""]
    rows = []
    for corner, rec in records.items():
        f = rec["figures"]
        d = rec["density"]
        rows.append([corner, f"{d['inl_signed']:+.3f}", f["inl_max_code"], f"{d['dnl_signed']:+.3f}",
                     f["dnl_max_code"], ", ".join(str(c) for c in d["missing"]) or "none",
                     min(d["counts"][1:-1])])
    out += table(["corner", "INL max (LSB)", "at code", "DNL max (LSB)", "at code",
                  "missing codes", "least count"], rows)
    if "model_inl_dnl.png" in pictures:
        out += ["![DNL and INL against code](model_inl_dnl.png)", ""]

    # dynamic
    out += ["## 3. Dynamic performance", "",
            f"Each tone is coherent ({SWEEP['n']} samples, an odd number of cycles) at "
            f"{SWEEP['ampl']} V peak",
            "(-0.09 dBFS), so no window is used. SFDR is against the largest bin other than DC and",
            "the tone, and ENOB is (SNDR - 1.76) / 6.02.", ""]
    for rate in RATES:
        out += [f"The table below gives SNDR / SFDR (dB) / ENOB (bits) at {rate} MS/s, one",
                "column a corner.", ""]
        rows = []
        for i in range(len(SWEEP["fractions"])):
            row = [f"{sweep_m[i] * rate / SWEEP['n']:.3f}"]
            for corner in records:
                r = records[corner]["sweep"][str(rate)][i]
                row.append(f"{r['sndr_db']:.2f} / {r['sfdr_db']:.2f} / {r['enob_bits']:.2f}")
            rows.append(row)
        out += table(["input (MHz)"] + list(records), rows)
    out += ["The worst of each sweep is listed below, with the harmonic that sets the SFDR there",
            "(none when the largest spur is not one of harmonics 2 to 9).", ""]
    rows = []
    for corner, rec in records.items():
        for rate in RATES:
            sweep = rec["sweep"][str(rate)]
            low = min(sweep, key=lambda r: r["sfdr_db"])
            rows.append([corner, rate, f"{min(r['sndr_db'] for r in sweep):.2f}",
                         f"{low['sfdr_db']:.2f}", f"{low['fin_mhz']:.3f}", low["spur_order"] or "none",
                         f"{min(r['enob_bits'] for r in sweep):.2f}"])
    out += table(["corner", "rate (MS/s)", "SNDR min (dB)", "SFDR min (dB)", "at (MHz)",
                  "harmonic", "ENOB min (bits)"], rows)
    if "model_sndr_sfdr.png" in pictures:
        out += ["![SNDR and SFDR against input frequency](model_sndr_sfdr.png)", ""]

    # over-range
    out += ["## 4. Over-range", "",
            f"A slow sine of {OVERRANGE['ampl']} V peak, 10% beyond full scale, must hold its codes",
            "at 0 and 255 while the input is beyond the range. A wrap is a step of more than 128",
            "codes between neighbouring samples, or an input beyond full scale that reads in the other",
            "half of the range. A missed clamp is an input more than 1 LSB beyond full scale whose code",
            "is not the end code of its side.", "",
            "The counts at each corner are listed below, against the number of samples beyond full",
            "scale by more than 1 LSB.", ""]
    rows = []
    for corner, rec in records.items():
        o = rec["overrange"]
        rows.append([corner, o["beyond_low_count"], o["clamp_low_count"], o["beyond_high_count"],
                     o["clamp_high_count"], o["wrap_count"], o["clamp_miss_count"],
                     o["inrange_err_max_lsb"]])
    out += table(["corner", "beyond -FS", "code 0", "beyond +FS", "code 255", "wraps",
                  "missed clamps", "in-range error max (LSB)"], rows)
    if "model_overrange.png" in pictures:
        out += ["![Codes of the over-range sine against its input](model_overrange.png)", ""]

    # run
    out += ["## 5. Run", "",
            f"The records were run once with `{run['command']}` from the project's root, starting",
            f"{date}, on the working tree at commit {run['commit']}{changes(run['changed'])}.",
            f"signoff exited {run['exit']} after {run['seconds'] / 60:.0f} min."]
    if "moved" not in run:
        out += ["Whether the files that the records read changed during the run was not recorded."]
    elif run["moved"]:
        out += ["These files changed during the run, so corners that ran later used the newer",
                f"version: {', '.join(run['moved'])}."]
    else:
        out += ["No file of the model, its characterization decks, the cells, the logic or the",
                "measurement changed during the run, so every corner ran on the same inputs."]
    out += ["The cells are those of signoff/adc.toml, as signoff's last line below names them, and",
            "mismatch is left out (--samples 0)."]
    if absent:
        out += [f"No record came back from {', '.join(absent)}; signoff's output below gives the reason."]
    out += ["", "Not run here: the model with its noise off, comparator offsets drawn from mismatch",
            "(every comparator takes its characterized trip point), the code-density and over-range",
            "records at 40 MS/s, mismatch samples, and any transistor-level run of the same stimuli.",
            "",
            "signoff's own output, failures included, is reproduced below.", "",
            "```", run["output"], "```", ""]
    with open(os.path.join(ROOT, DOCUMENT), "w") as f:
        f.write("\n".join(out))
    print(f"wrote {DOCUMENT} and {', '.join('doc/' + p for p in pictures) or 'no plot'}")


def changes(paths):
    if not paths:
        return ""
    folders = sorted({path.split("/")[0] for path in paths})
    return (f", in which {len(paths)} files under {', '.join(folders)} differed from the commit"
            " (work in progress)")


def param(params, name, scale, digits):
    return f"{scale * params[name]:.{digits}f}" if name in params else "absent"


def min_center(records):
    counts = [min(rec["density"]["counts"][1:-1]) for rec in records.values()]
    return min(counts) if counts else 0


# ---- entry -------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="The model's long records")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--bench", action="store_true", help="the command bench, run by signoff")
    mode.add_argument("--document", action="store_true",
                      help="rewrite the document from the last run, simulating nothing")
    args = parser.parse_args()
    if args.bench:
        bench()
        return 0
    if args.document:
        try:
            with open(os.path.join(ROOT, OUT, "run.json")) as f:
                run = json.load(f)
        except OSError as e:
            sys.exit(f"{BENCH}: no recorded run ({e})")
    else:
        run = record_run()
    document(run)
    return 1 if run["exit"] != 0 or len(corner_records()) < len(CORNERS.split(",")) else 0


if __name__ == "__main__":
    sys.exit(main())
