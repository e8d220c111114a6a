# ------------------------------------------------------------------------------
# char.py  Block characterization for the pipeline model
# ------------------------------------------------------------------------------
import copy
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from benches import deck  # noqa: E402
from measure.codes import MeasureError, Record  # noqa: E402
from measure.residue import levels_from_record  # noqa: E402

CHAR = os.path.join(ROOT, "model", "char")
VREF = 0.5
K_BOLTZMANN = 1.380649e-23
R_SOURCE = 100.0
LEVELS = 24
VSAT = 0.6
MIM_F_PER_UM2 = 2e-15
MIM_DW_UM = 0.15
LONG_PERIOD = 160e-9

# comparator search: +/-80 mV about the nominal threshold, halved 9 times (0.31 mV)
TRIP_WINDOW = 0.08
TRIP_STEPS = 9

# offset spread: +Vref/4 comparators under seeded mismatch in one run
SPREAD_COUNT = 24
SPREAD_SEED = 11

# stage 7's columns in stage.dat under the names that the residue reader takes
STAGE7_COLUMNS = {"o1p": "o7p", "o1n": "o7n", "s1c1": "s7c1", "s1c0": "s7c0"}


# ==============================================================================
# Fits and figures
# ==============================================================================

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


def ktc_noise(c_side, temp_c):
    """Differential kT/C of two sides of c_side each: sqrt(2 kT / C)."""
    return math.sqrt(2 * K_BOLTZMANN * (temp_c + 273.15) / c_side)


def stage_noise(sample_rms, ota_output_rms, gain):
    """Input-referred noise of a stage: the sampled noise and the OTA's output noise over g."""
    if not gain > 0:
        raise MeasureError(f"stage gain {gain} cannot refer noise to the input")
    return math.sqrt(sample_rms ** 2 + (ota_output_rms / gain) ** 2)


def held_less_sampling(held_rms, sample_rms):
    """The OTA network's part of what the next stage holds: its own sampling noise taken out."""
    if not held_rms > sample_rms:
        raise MeasureError(f"the next stage holds {held_rms * 1e6:.1f} uV, no more than its own "
                           f"sampling noise {sample_rms * 1e6:.1f} uV")
    return math.sqrt(held_rms ** 2 - sample_rms ** 2)


def printed_figure(text, name):
    """The last `name = value` a deck printed; fails when it is missing, not a number or not
    above zero (a noise figure of zero means the analysis did not run)."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if not found:
        raise MeasureError(f"no {name} printed")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} is not a number: {found[-1]}") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} = {found[-1]}: no usable figure")
    return value


def trip_points(text, centers, window=TRIP_WINDOW, steps=TRIP_STEPS):
    """`trip NAME VOLTS` lines of the search deck, one for each name in centers. A search that
    ends at its window's edge has not found the trip point and fails."""
    found = {m.group(1): m.group(2) for m in re.finditer(r"^trip\s+(\S+)\s+(\S+)\s*$", text, re.M)}
    resolution = 2 * window / 2 ** steps
    trips = {}
    for name, center in centers.items():
        if name not in found:
            raise MeasureError(f"comparator {name}: no trip point printed")
        try:
            value = float(found[name])
        except ValueError:
            raise MeasureError(f"comparator {name}: trip point {found[name]!r}") from None
        if not math.isfinite(value) or abs(abs(value - center) - window) < 2 * resolution \
                or abs(value - center) > window:
            raise MeasureError(f"comparator {name}: the search ended at {value * 1e3:.2f} mV, the "
                               f"edge of its window {center * 1e3:.0f} +/- {window * 1e3:.0f} mV")
        trips[name] = value
    return trips


def offset_sigma(trips):
    """Sample standard deviation of the trip points about their mean; fails when there are too
    few or when they are all alike, which means the mismatch did not act."""
    values = np.asarray(list(trips), dtype=float)
    if len(values) < 8:
        raise MeasureError(f"offset spread from {len(values)} comparators; 8 or more needed")
    sigma = float(np.std(values, ddof=1))
    if not sigma > 1e-6:
        raise MeasureError("every comparator trips at the same level: no mismatch was drawn")
    return sigma


def mismatch_header(header, seed):
    """The bench's header with the kit's mismatch switch on and a fixed seed."""
    text, switches = re.subn(r"(?mi)^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$",
                             ".param MC_MM_SWITCH=1", header)
    text, seeds = re.subn(r"(?mi)^\.option\s+seed\s*=\s*\d+", f".option seed={seed}", text)
    if switches != 1 or seeds != 1:
        raise MeasureError("the header has no single MC_MM_SWITCH and seed to turn mismatch on")
    return text


# ==============================================================================
# Decks
# ==============================================================================

def _run(work, name, text):
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, f"{name}.sp"), "w") as f:
        f.write(text)
    start = time.time()
    with open(os.path.join(work, f"{name}.log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log,
                           stderr=subprocess.STDOUT, timeout=30 * 60)
    if r.returncode != 0:
        raise MeasureError(f"characterization deck {name} failed; see {work}/{name}.log")
    return work, time.time() - start


def _stage_deck(header, netlist, tper):
    text = deck.compose(os.path.join(CHAR, "stage.sp"), header, netlist)
    text = text.replace(".param tper=40n", f".param tper={tper * 1e9:g}n")
    return text.replace("TSTOP", f"{(10 + LEVELS + 1) * tper * 1e9:g}n")


def _trip_deck(header, netlist, comparators):
    """comparators: (name, thp, thn, nominal threshold) each, searched side by side."""
    instances, initial = [], []
    for name, thp, thn, _ in comparators:
        instances += [f"Vd_{name} d_{name} 0 0",
                      f"Ep_{name} sp_{name} icm d_{name} 0 0.5",
                      f"En_{name} sn_{name} icm d_{name} 0 -0.5",
                      f"Rp_{name} sp_{name} inp_{name} 100",
                      f"Rn_{name} sn_{name} inn_{name} 100",
                      f"X_{name} inp_{name} inn_{name} {thp} {thn} vcmi ps psb pse pseb pa pab lat "
                      f"q_{name} qb_{name} done_{name} vdd vss cmp"]
        initial.append(f"v(q_{name})=0")
    instances.append(".ic " + " ".join(initial))

    search = ["setplot const"]
    for name, _, _, center in comparators:
        search += [f"let bot_{name} = {center - TRIP_WINDOW:.6f}",
                   f"let top_{name} = {center + TRIP_WINDOW:.6f}"]
    search += ["let step = 0", f"while step < {TRIP_STEPS}", "  setplot const"]
    for name, *_ in comparators:
        search += [f"  let mid_{name} = (bot_{name} + top_{name}) / 2",
                   f"  alter vd_{name} dc = $&mid_{name}"]
    search += ["  tran 20p 11.2n 0 0.1n", "  meas tran vdh find v(vdd) at=1n"]

    # Each decision is read in the transient's plot and carried to the constants' plot as a
    # variable: an if on a variable inside the loop is parsed before the variable exists.
    for name, *_ in comparators:
        search += [f"  meas tran qend_{name} find v(q_{name}) at=11.2n",
                   f"  let up_{name} = qend_{name} gt 0.5 * vdh",
                   f'  set up_{name} = "$&up_{name}"']
    search += ["  setplot const"]
    for name, *_ in comparators:
        search += [f"  let top_{name} = top_{name} - (top_{name} - mid_{name}) * $up_{name}",
                   f"  let bot_{name} = bot_{name} + (mid_{name} - bot_{name}) * (1 - $up_{name})"]
    search += ["  destroy all", "  let step = step + 1", "end", "setplot const"]
    for name, *_ in comparators:
        search += [f"let trip_{name} = (bot_{name} + top_{name}) / 2",
                   f'echo "trip {name} $&trip_{name}"']

    text = deck.compose(os.path.join(CHAR, "cmp_trip.sp"), header, netlist)
    text = re.sub(r"(?m)^INSTANCES$", lambda _: "\n".join(instances), text)
    return re.sub(r"(?m)^SEARCH$", lambda _: "\n".join(search), text)


def _plain_deck(name, header, netlist):
    return deck.compose(os.path.join(CHAR, f"{name}.sp"), header, netlist)


def _read(path):
    with open(path) as f:
        return f.read()


def _stage_record(work, vdd):
    """(vin, residue, D) of stage 1 and of stage 7 from one stage.sp run."""
    rec = Record(os.path.join(work, "stage.dat"))
    stage7 = copy.copy(rec)
    stage7.v = dict(rec.v)
    for name, column in STAGE7_COLUMNS.items():
        stage7.v[name] = rec[column]
    return {1: levels_from_record(rec, vdd, first=10, count=LEVELS)[:3],
            7: levels_from_record(stage7, vdd, first=10, count=LEVELS)[:3]}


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


# ==============================================================================
# Model parameters
# ==============================================================================
# g, h      stage gain and DAC step, least squares over 24 levels at a 160 ns period
# e         settling error, the clock's period against the long one
# th_*      comparator trip points by bisection at a dc input, no mismatch
# tau_*     input tracking time constant at -Vref, 0 and +Vref
# n         input-referred noise: the sampling network's and the OTA's in its amplification
#           network, both from .noise and integrated over their bandwidths, in quadrature
# vsat      the OTA's output swing limit, 0.6 V differential, from the design
# Stages 1 to 6 take stage 1's figures (one drawn cell driving the same next-stage load); stage 7
# has its own gain, settling and OTA noise with the final comparator and the dummy units.

def _period_run(tper):
    return f"stage_{tper * 1e9:g}ns"


def write_params(path, params):
    """The model's parameter file: one `name value` line each; returns its path."""
    with open(path, "w") as f:
        for k, v in params.items():
            f.write(f"{k} {v:.9g}\n")
    return path


def characterize_rates(work, header, netlist, vdd, temp_c, periods, jobs=3):
    """Parameters at each clock period of periods ({folder: seconds}), written to
    work/folder/model.params; the long run, trip points, on-resistance and noise serve them all."""
    runs = {_period_run(tper): (_stage_deck(header, netlist, tper), "stage")
            for tper in set(periods.values())}
    runs.update({
        "stage_long": (_stage_deck(header, netlist, LONG_PERIOD), "stage"),
        "cmp_trip": (_trip_deck(header, netlist, [("hi", "refp", "refn", VREF / 4),
                                                  ("lo", "refn", "refp", -VREF / 4),
                                                  ("fin", "vcmi", "vcmi", 0.0)]), "cmp_trip"),
        "ron": (deck.compose(os.path.join(CHAR, "ron.sp"), header, netlist), "ron"),
        "noise_sample": (_plain_deck("noise_sample", header, netlist), "noise_sample"),
        "noise_ota": (_plain_deck("noise_ota", header, netlist), "noise_ota"),
        "noise_ota7": (_plain_deck("noise_ota7", header, netlist), "noise_ota7"),
    })
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {k: pool.submit(_run, os.path.join(work, k), n, t) for k, (t, n) in runs.items()}
        done = {k: f.result() for k, f in futures.items()}
    dirs = {k: d for k, (d, _) in done.items()}
    seconds = {k: s for k, (_, s) in done.items()}

    # gain and DAC step from the long run, stage 1 and stage 7
    long_levels = _stage_record(dirs["stage_long"], vdd)
    fits = {k: fit_stage(*long_levels[k]) for k in (1, 7)}

    # trip points
    trips = trip_points(_read(os.path.join(dirs["cmp_trip"], "cmp_trip.log")),
                        {"hi": VREF / 4, "lo": -VREF / 4, "fin": 0.0})

    # input tracking
    ron = _read_ron(os.path.join(dirs["ron"], "ron.log"))
    c_arr = array_capacitance(netlist if netlist else _read_cells())
    c_in = 2 * c_arr + 2 * 100e-15        # what the source charges a side: both arrays, 2 comparators

    def tau(v_diff):
        sides = (0.9 + v_diff / 2, 0.9 - v_diff / 2)
        return float(np.mean([R_SOURCE * c_in + np.interp(s, ron[0], ron[1]) * c_arr
                              for s in sides]))

    # noise
    sample = 1e-6 * printed_figure(_read(os.path.join(dirs["noise_sample"], "noise_sample.log")),
                                   "sample_noise_uv")
    held = 1e-6 * printed_figure(_read(os.path.join(dirs["noise_ota"], "noise_ota.log")),
                                 "held_noise_uv")
    ota_out = {1: held_less_sampling(held, sample),
               7: 1e-6 * printed_figure(_read(os.path.join(dirs["noise_ota7"],
                                                           "noise_ota7.log")), "ota_noise_out_uv")}
    noise = {k: stage_noise(sample, ota_out[k], fits[k][0]) for k in (1, 7)}

    common = {
        "vref": VREF, "vsat": VSAT,
        "tau_lo": tau(-VREF), "tau_mid": tau(0.0), "tau_hi": tau(VREF),
        "th8": trips["fin"],
    }
    figures = {"noise_sample": sample, "noise_held": held,
               "noise_ota_out1": ota_out[1], "noise_ota_out7": ota_out[7],
               "noise_ota1": ota_out[1] / fits[1][0], "noise_ota7": ota_out[7] / fits[7][0],
               "noise_ktc": ktc_noise(c_arr, temp_c), "c_array": c_arr}
    result = {}
    for folder, tper in periods.items():
        levels = _stage_record(dirs[_period_run(tper)], vdd)
        params = dict(common)
        for k in range(1, 8):
            own = 7 if k == 7 else 1
            if not np.array_equal(levels[own][2], long_levels[own][2]):
                raise MeasureError(f"stage {own} codes differ between the {_period_run(tper)} "
                                   "and long runs")
            params.update({f"g{k}": fits[own][0], f"h{k}": fits[own][1],
                           f"e{k}": settling_error(levels[own][1], long_levels[own][1]),
                           f"th_hi{k}": trips["hi"], f"th_lo{k}": trips["lo"],
                           f"n{k}": noise[own]})
        bad = [k for k, v in params.items() if not math.isfinite(v)]
        if bad:
            raise MeasureError(f"characterization gave no number for {', '.join(bad)}")
        os.makedirs(os.path.join(work, folder), exist_ok=True)
        write_params(os.path.join(work, folder, "model.params"), params)
        result[folder] = dict(params, **figures)
    result["seconds"] = seconds
    return result


def characterize(work, header, netlist, vdd, temp_c, tper=40e-9, jobs=3):
    """All model parameters at one corner and clock period; writes work/model.params."""
    return characterize_rates(work, header, netlist, vdd, temp_c, {"": tper}, jobs)[""]


def comparator_spread(work, header, netlist, seed=SPREAD_SEED, count=SPREAD_COUNT):
    """Trip points of count +Vref/4 comparators under the kit's mismatch (fixed seed) in one run;
    returns their sigma, the trip points and the run's seconds."""
    comparators = [(f"s{i}", "refp", "refn", VREF / 4) for i in range(1, count + 1)]
    text = _trip_deck(mismatch_header(header, seed), netlist, comparators)
    folder, seconds = _run(work, "cmp_spread", text)
    trips = trip_points(_read(os.path.join(folder, "cmp_spread.log")),
                        {name: center for name, _, _, center in comparators})
    return offset_sigma(trips.values()), trips, seconds
