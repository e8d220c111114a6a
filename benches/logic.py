#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py  Self-checking Icarus bench of the correction logic
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_once(vvp, period_ns, tdec_ns):
    """One vvp run at a clock period; its checked, failures and reset_unknowns counts."""
    out = subprocess.run(["vvp", "-n", vvp, f"+period_ns={period_ns}", f"+tdec_ns={tdec_ns}"],
                         capture_output=True, text=True, timeout=300)
    sys.stdout.write(out.stdout)
    if out.returncode != 0:
        sys.exit(f"logic: vvp exited {out.returncode} at {period_ns} ns")
    figures = {}
    for name in ("checked", "failures", "reset_unknowns"):
        m = re.search(rf"^{name} = (\d+)$", out.stdout, re.M)
        if not m:
            sys.exit(f"logic: no '{name}' line at {period_ns} ns")
        figures[name] = int(m.group(1))
    if figures["checked"] == 0:
        sys.exit("logic: the bench checked no word")
    return figures


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(work, exist_ok=True)
    vvp = os.path.join(work, "logic_tb.vvp")

    # compile
    comp = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", vvp,
                           os.path.join(ROOT, "rtl", "bilby_correct.sv"),
                           os.path.join(ROOT, "benches", "logic_tb.sv")],
                          capture_output=True, text=True)
    sys.stdout.write(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        sys.exit("logic: iverilog failed")

    # 25 MS/s and the stretch rate's 40 MS/s
    runs = [run_once(vvp, 40, 3), run_once(vvp, 25, 3)]

    # sums over both runs: mismatches against the bench's reference (plus one for a run that did
    # not report), and output bits unknown during or after reset
    print(f"failures = {sum(r['failures'] for r in runs)}")
    print(f"reset_unknowns = {sum(r['reset_unknowns'] for r in runs)}")


if __name__ == "__main__":
    main()
