# ------------------------------------------------------------------------------
# conv.py  Whole converter on transistors, with the model beside it
# ------------------------------------------------------------------------------
"""Whole converter on transistors with the cosimulated logic; conv_codes.csv beside the run."""
import argparse
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np  # noqa: E402

from benches import deck  # noqa: E402
from measure import codes  # noqa: E402
from model import run as model_run  # noqa: E402
from model.char import char  # noqa: E402

ROOT = deck.ROOT
PERIOD = 40e-9
LATENCY = 6
FIRST = 10       # start-up periods before the first counted sample
COUNT = 100


def compile_logic(work):
    vvp = os.path.join(work, "bilby_cosim.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp,
                        os.path.join(ROOT, "rtl", "bilby_correct.sv"),
                        os.path.join(ROOT, "rtl", "bilby_cosim.sv")],
                       capture_output=True, text=True)
    if r.returncode != 0:
        sys.exit("conv: iverilog failed:\n" + r.stdout + r.stderr)


def agreement(work, header_text, vdd, temp, netlist_text, rec, fig):
    """Largest code difference between the model and the transistors on the same samples."""
    char.characterize(os.path.join(work, "char"), header_text, netlist_text, vdd, temp, PERIOD)
    vdiff = rec["sinp"] - rec["sinn"]
    slope_all = np.gradient(vdiff, rec.t)
    slope = codes.sample_at(rec.t, slope_all, fig["t_s"])
    vin_file = os.path.join(work, "model_vin.txt")
    with open(vin_file, "w") as f:
        for v, sl in zip(fig["vin"], slope):
            f.write(f"{v:.9f} {sl:.6e}\n")
    vvp = model_run.compile_model(work)
    words = model_run.run_words(vvp, os.path.join(work, "char", "model.params"),
                                os.path.join(work, "model_words.txt"),
                                [f"+vin={vin_file}", "+noise=0", f"+fs={1 / PERIOD:.6g}"])
    if len(words) != len(fig["codes"]):
        raise codes.MeasureError(f"model gave {len(words)} words for {len(fig['codes'])} samples")
    return int(np.max(np.abs(words - fig["codes"]))), words


def run(work, header_text, vdd, temp, netlist_text):
    os.makedirs(work, exist_ok=True)
    compile_logic(work)
    text = deck.compose(os.path.join(ROOT, "benches", "conv.sp"), header_text, netlist_text)
    with open(os.path.join(work, "conv_run.sp"), "w") as f:
        f.write(text)
    dat = os.path.join(work, "conv.dat")
    if os.path.exists(dat):
        os.remove(dat)
    start = time.time()
    with open(os.path.join(work, "conv_run.log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", "conv_run.sp"], cwd=work, stdout=log,
                           stderr=subprocess.STDOUT, timeout=60 * 60)
    wall = time.time() - start
    if r.returncode != 0 or not os.path.exists(dat):
        sys.exit(f"conv: ngspice failed (exit {r.returncode}); see {work}/conv_run.log")
    rec = codes.Record(dat)
    fig = codes.converter_figures(rec, vdd, PERIOD, LATENCY, FIRST, COUNT)
    print(f"sim_wall_s = {wall:.0f}")
    print(f"code_err_lsb = {fig['code_err_lsb']}")
    print(f"code11_count = {fig['code11_count']}")
    print(f"power_mw = {fig['power_mw']:.3f}")
    print(f"latency = {fig['latency']}")
    lag = codes.tracking_lag(rec.t, rec["sinp"] - rec["sinn"], fig["t_s"], fig["codes"])
    print(f"lag_ns = {lag * 1e9:.2f}")
    sys.stdout.flush()
    dev, words = agreement(work, header_text, vdd, temp, netlist_text, rec, fig)
    with open(os.path.join(work, "conv_codes.csv"), "w") as f:
        f.write("sample,vin_v,ideal,code,error_lsb,model\n")
        for i in range(COUNT):
            f.write(f"{i},{fig['vin'][i]:.6f},{fig['ideal'][i]},{fig['codes'][i]},"
                    f"{fig['err'][i]},{words[i]}\n")
    print(f"code_dev_lsb = {dev}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--hand", metavar="CORNER", help="run by hand at this corner, outside signoff")
    args = ap.parse_args()
    try:
        if args.hand:
            header, vdd = deck.hand_header(args.hand)
            temp = deck.HAND_CORNERS[args.hand][2]
            run(os.path.join(ROOT, "build", "conv_hand", args.hand), header, vdd, temp, None)
            return
        work = os.environ.get("SIGNOFF_DIR")
        if not work:
            sys.exit("conv: SIGNOFF_DIR is not set (run under signoff, or with --hand CORNER)")
        with open(os.environ["SIGNOFF_HEADER"]) as f:
            header = f.read()
        with open(os.environ["SIGNOFF_NETLIST"]) as f:
            netlist = f.read()
        run(work, header, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), netlist)
    except (codes.MeasureError, deck.DeckError, KeyError, OSError) as e:
        sys.exit(f"conv: {e}")


if __name__ == "__main__":
    main()
