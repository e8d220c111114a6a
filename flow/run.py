#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py  Correction logic through the stock OpenROAD flow
# ------------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")


def metric(report, key):
    if key not in report:
        sys.exit(f"flow: metric {key} missing from the flow's report")
    return float(report[key])


def main():
    work = os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"), "orfs")
    os.makedirs(work, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.exit("flow: FLOW_HOME is not set")
    env = dict(os.environ, TMPDIR="/tmp")

    # stock flow, slow and fast Liberty corners
    cmd = ["make", "-f", os.path.join(flow_home, "Makefile"),
           f"DESIGN_CONFIG={os.path.join(FLOW, 'config.mk')}", f"FLOW_DIR={FLOW}",
           f"WORK_HOME={work}", f"NUM_CORES={os.environ.get('FLOW_CORES', '2')}"]
    with open(os.path.join(work, "flow.log"), "w") as log:
        r = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, env=env, timeout=40 * 60)
    if r.returncode != 0:
        sys.exit(f"flow: the stock flow failed (exit {r.returncode}); see {work}/flow.log")

    # the flow's own reports
    base = "sky130hd/bilby_correct/base"
    try:
        with open(os.path.join(work, "logs", base, "6_report.json")) as f:
            final = json.load(f)
        with open(os.path.join(work, "logs", base, "5_2_route.json")) as f:
            route = json.load(f)
    except (OSError, ValueError) as e:
        sys.exit(f"flow: report unreadable: {e}")
    drc = metric(route, "detailedroute__route__drc_errors")
    ant = metric(route, "detailedroute__antenna__violating__nets")
    setup = metric(final, "finish__timing__setup__ws")
    hold = metric(final, "finish__timing__hold__ws")

    # power at the typical corner, an estimate from OpenSTA's default input activity
    results = os.path.join(work, "results", base)
    p = subprocess.run(["sta", "-no_splash", "-exit", os.path.join(FLOW, "power_tt.tcl")],
                       capture_output=True, text=True, env=dict(env, FLOW_RESULTS=results), timeout=600)
    with open(os.path.join(work, "power_tt.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", p.stdout, re.M)
    if p.returncode != 0 or not m:
        sys.exit("flow: no total in OpenSTA's power report; see power_tt.log")
    power_w = float(m.group(4))

    # violations: routing DRC errors plus antenna-violating nets; slack over both corners
    print(f"violations = {int(drc + ant)}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"power_mw = {power_w * 1e3:.4f}")


if __name__ == "__main__":
    main()
