# ------------------------------------------------------------------------------
# char.py  Block characterization for the pipeline model
# ------------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from benches import deck  # noqa: E402
from measure.codes import MeasureError, Record, crossings, logic_levels, sample_at  # noqa: E402
from measure.residue import levels_from_record  # noqa: E402

CHAR = os.path.join(ROOT, "model", "char")
VREF = 0.5
K_BOLTZMANN = 1.380649e-23
R_SOURCE = 100.0
LEVELS = 24
VSAT = 0.6
MIM_F_PER_UM2 = 2e-15
MIM_DW_UM = 0.15


def fit_stage(vin, vres, d, vref=VREF):
    """Least-squares g, h and offset of r = g v - h D Vref + o."""
    vin, vres, d = (np.asarray(x, dtype=float) for x in (vin, vres, d))
    if len(vin) < 4 or len(set(d.tolist())) < 2:
        raise MeasureError("stage fit needs 4 or more levels over 2 or more codes")
    a = np.column_stack([vin, -d * vref, np.ones_like(vin)])
    (g, h, o), *_ = np.linalg.lstsq(a, vres, rcond=None)
    return float(g), float(h), float(o)


def settling_error(r_short, r_long):
    """e in r_short = (1 - e) r_long, least squares over the levels (offsets removed)."""
    r_short = np.asarray(r_short, dtype=float) - np.mean(r_short)
    r_long = np.asarray(r_long, dtype=float) - np.mean(r_long)
    den = float(np.dot(r_long, r_long))
    if den <= 0:
        raise MeasureError("settling fit: the long residue does not vary")
    return 1.0 - float(np.dot(r_short, r_long)) / den


def trip_point(vin, q):
    """Input level where q goes from 0 to 1 (midway between the last 0 and the first 1 of a
    rising staircase); fails unless q is 0 at the bottom and 1 at the top."""
    vin = np.asarray(vin, dtype=float)
    q = np.asarray(q, dtype=int)
    if len(vin) < 3 or np.any(np.diff(vin) <= 0):
        raise MeasureError("trip point: the staircase must rise")
    if q[0] != 0 or q[-1] != 1:
        raise MeasureError("trip point: the comparator does not change over the staircase")
    first_one = int(np.argmax(q == 1))
    last_zero = int(len(q) - 1 - np.argmax(q[::-1] == 0))
    return 0.5 * (vin[last_zero] + vin[first_one])


def array_capacitance(netlist_text):
    """Cs + Cf of one side, from the MIM units of the mdac subcircuit on the summing node sump."""
    m = re.search(r"^\.subckt\s+mdac\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise MeasureError("no mdac subcircuit in the netlist")
    c = 0.0
    for line in m.group(0).lower().splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].startswith("x") or fields[1] != "sump" \
                or fields[3] != "sky130_fd_pr__cap_mim_m3_1":
            continue
        # w, l and m in any order (the schematic writes w first, Magic l)
        params = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
        try:
            w, l = float(params["w"]), float(params["l"])
            count = float(params.get("m", 1))
        except (KeyError, ValueError) as e:
            raise MeasureError(f"MIM unit without a readable w, l or m: {line}") from e
        c += count * MIM_F_PER_UM2 * (w + MIM_DW_UM) * (l + MIM_DW_UM)
    if c <= 0:
        raise MeasureError("no MIM unit on sump in the mdac subcircuit")
    return c


def _run(work, name, text):
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, f"{name}.sp"), "w") as f:
        f.write(text)
    with open(os.path.join(work, f"{name}.log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log,
                           stderr=subprocess.STDOUT, timeout=30 * 60)
    if r.returncode != 0:
        raise MeasureError(f"characterization deck {name} failed; see {work}/{name}.log")
    return work


def _stage_deck(header, netlist, tper):
    text = deck.compose(os.path.join(CHAR, "stage.sp"), header, netlist)
    text = text.replace(".param tper=40n", f".param tper={tper * 1e9:g}n")
    return text.replace("TSTOP", f"{(10 + LEVELS + 1) * tper * 1e9:g}n")


def _cmp_deck(header, netlist, tper, th, thp, thn):
    text = deck.compose(os.path.join(CHAR, "cmp.sp"), header, netlist)
    text = text.replace(".param tper=40n th=0.125", f".param tper={tper * 1e9:g}n th={th}")
    text = text.replace("THP THN", f"{thp} {thn}").replace("THN THP", f"{thn} {thp}")
    return text.replace("TSTOP", f"{(4 + 61 + 1) * tper * 1e9:g}n")


def _ron_deck(header, netlist):
    return deck.compose(os.path.join(CHAR, "ron.sp"), header, netlist)


def _stage_levels(work, vdd):
    return levels_from_record(Record(os.path.join(work, "stage.dat")), vdd, first=10, count=LEVELS)[:3]


def _cmp_trip(work, vdd):
    rec = Record(os.path.join(work, "cmp.dat"))
    t_s = crossings(rec.t, rec["p1e"], vdd / 2, "fall")
    if len(t_s) < 4 + 61 + 1:
        raise MeasureError("comparator characterization ended early")
    t_s = t_s[4:4 + 61 + 1]
    vin = sample_at(rec.t, rec["sinp"] - rec["sinn"], t_s[:-1])
    q = logic_levels(sample_at(rec.t, rec["q"], t_s[1:]), vdd, "q")
    return trip_point(vin, q)


# ---- model parameters ------------------------------------------------------------
# g, h      stage gain and DAC step, least squares over 24 levels at a 160 ns period
# e         settling error, the converter's period against the long one
# th_*      comparator trip points, 1 mV steps over +/-30 mV about the nominal threshold
# tau_*     input tracking time constant at -Vref, 0 and +Vref
# n         kT/C of one side's sampling array; the OTA's own noise is not in it yet
# vsat      the OTA's output swing limit, 0.6 V differential, from the design
# Every stage takes stage 1's figures: the stages are one netlist with the same load.

def characterize(work, header, netlist, vdd, temp_c, tper=40e-9, jobs=3):
    """All model parameters at one corner and clock period; writes work/model.params."""
    runs = {
        "stage": (_stage_deck(header, netlist, tper), "stage"),
        "stage_long": (_stage_deck(header, netlist, 160e-9), "stage"),
        "cmp_hi": (_cmp_deck(header, netlist, tper, 0.125, "refp", "refn"), "cmp"),
        "cmp_lo": (_cmp_deck(header, netlist, tper, -0.125, "refn", "refp"), "cmp"),
        "cmp_final": (_cmp_deck(header, netlist, tper, 0.0, "vcmi", "vcmi"), "cmp"),
        "ron": (_ron_deck(header, netlist), "ron"),
    }
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {k: pool.submit(_run, os.path.join(work, k), n, t) for k, (t, n) in runs.items()}
        dirs = {k: f.result() for k, f in futures.items()}
    vin_s, r_s, d_s = _stage_levels(dirs["stage"], vdd)
    vin_l, r_l, d_l = _stage_levels(dirs["stage_long"], vdd)
    if not np.array_equal(d_s, d_l):
        raise MeasureError("stage codes differ between the short and long runs")
    g, h, _ = fit_stage(vin_l, r_l, d_l)
    e = settling_error(r_s, r_l)
    ron = _read_ron(os.path.join(dirs["ron"], "ron.log"))
    c_arr = array_capacitance(netlist if netlist else _read_cells())
    c_in = 2 * c_arr + 2 * 100e-15        # what the source charges a side: both arrays, 2 comparators

    def tau(v_diff):
        sides = (0.9 + v_diff / 2, 0.9 - v_diff / 2)
        return float(np.mean([R_SOURCE * c_in + np.interp(s, ron[0], ron[1]) * c_arr for s in sides]))

    kelvin = temp_c + 273.15
    params = {
        "vref": VREF, "vsat": VSAT,
        "tau_lo": tau(-VREF), "tau_mid": tau(0.0), "tau_hi": tau(VREF),
        "th8": _cmp_trip(dirs["cmp_final"], vdd),
    }
    th_hi = _cmp_trip(dirs["cmp_hi"], vdd)
    th_lo = _cmp_trip(dirs["cmp_lo"], vdd)
    noise = math.sqrt(2 * K_BOLTZMANN * kelvin / (2 * c_arr))
    for k in range(1, 8):
        params.update({f"g{k}": g, f"h{k}": h, f"e{k}": e, f"th_hi{k}": th_hi,
                       f"th_lo{k}": th_lo, f"n{k}": noise})
    with open(os.path.join(work, "model.params"), "w") as f:
        for k, v in params.items():
            f.write(f"{k} {v:.9g}\n")
    return params


def _read_ron(log):
    """ron.sp prints `ron_at <v> <ohm>` lines."""
    pts = []
    with open(log) as f:
        for m in re.finditer(r"^ron_at\s+(\S+)\s+(\S+)", f.read(), re.M):
            pts.append((float(m.group(1)), float(m.group(2))))
    if len(pts) < 3:
        raise MeasureError("ron characterization printed too few points")
    pts.sort()
    return np.array([p[0] for p in pts]), np.array([p[1] for p in pts])


def _read_cells():
    with open(os.path.join(ROOT, "ip", "mdac.spice")) as f:
        return f.read()
