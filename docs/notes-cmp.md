# Design notes: comparator

Failures met while designing ip/cmp.spice, benches/cmp_delay.sp and benches/cmp_offset.sp (what
failed, its cause, its fix). Runs named "signoff" are `signoff sim signoff/adc.toml BENCH --corner X`
(`--samples 0` where no mismatch is named). Runs named "by hand" are the deck that signoff wrote,
rerun with ngspice with the control block changed to print inner nodes.

- **Held SR state moved the trip point (hysteresis).** With a kit nand2 SR latch and a nand2
  "done" gate driven straight from the StrongARM outputs, the trip point read 112.3 mV at tt
  (signoff, cmp_delay), and q never fell in the decision at trip - 2 mV after a decision of 1.
  Cause: a nand2 input's capacitance depends on the state of its other input, so the two
  StrongARM outputs saw different loads, and the difference flipped with q: an offset that
  follows the held state. Fix: each StrongARM output drives one kit inverter and nothing else;
  the inverted outputs set a nor2 SR latch and feed an or2 for done.

- **Threshold switches too slow for the 0.5 ns before lat.** With 1/1 um gates from C1 to
  thp/thn and 2/2 um from C2 to vcmi, C1's bottom plate on the 1.15 V side was still 40 mV short
  of 1.15 V when lat rose (by hand, tt), and the trip point read 104.5 mV. Cause: at 1.15 V only
  the p-device conducts, and a 1 um pfet there is some 18 kohm. Fix: wider threshold switches
  (finally 2/12 um for C1, 8/8 um for C2; see the next entries).

- **Top plates not reset between decisions at ss_cold.** The decision at trip + 2 mV after a
  decision of 0 gave no crossing at ss_cold (signoff, cmp_delay); by hand the top plates still
  differed by 32 mV at the end of the next sampling phase. Cause: the 0.42/0.42 um top-plate
  switches to vcmi (0.9 V) are close to off at ss_cold, 1.7 V (a 1/1 um transmission gate is
  37 kohm there, 80 kohm at 1.0 V), so the previous decision's kickback lingered (time constant
  some 30 ns). Fix: 4/4 um top-plate switches (about 1 ns into 100 fF) and 4/4 um sampling
  switches for the same reason; t_decide_ns then 0.70 ns at ss_cold.

- **A delay measured in the wrong period.** In the failing ss_cold run above the bench printed
  t_up_ns = 40.5: q had risen one period later, in the large-overdrive decision, and the bench
  only asked for a crossing after lat. Fix: a polarity's time counts only if q crosses while that
  lat is high (within 19 ns of its rising edge); the bench also prints no t_decide_ns if the trip
  search ended at an edge of its window.

- **Systematic threshold error from unequal threshold switches.** With C1's switches at 2/6 um
  the trip point sat 2.3 mV low at tt and 6.0 mV low at ss_cold (signoff, cmp_offset), and the
  comparator at -Vref/4 sat as far high (by hand: -122.66 mV), a gain error of the threshold, not
  an offset. Firing lat 3 ns later changed nothing (by hand), so it was not settling. Cause: the
  latch's common-mode kickback lands on floating top plates whose C1 bottom plates are held
  through about 1.2 kohm on the 0.65 V side (n-device) and some 3 kohm on the 1.15 V side
  (p-device), so the two sides take the kick differently. Fix: 2/12 um, equal resistance on both
  sides: error -0.53 mV at tt, +1.15 ss_hot, -0.26 ss_cold, -1.01 ff_cold (signoff, cmp_offset).

- **The kit has no model for a 0.4 um nfet_01v8.** A planted-fault copy with the latch tail at
  W = 0.4 um stopped with "could not find a valid modelname" (signoff, cmp_delay, ss_hot). Fix:
  the tail is 4.2 um, so a 10x slip stays at the 0.42 um minimum.

- **A 10x small latch tail is not caught by cmp_delay.** With the tail at W = 0.42 um (10x
  narrow) t_decide_ns read 0.99 ns at ss_hot and 1.00 ns at ss_cold; with L = 1.5 um (10x long)
  0.93 and 0.88 ns (signoff, cmp_delay on patched copies), all inside the 3 ns row. Cause: the
  latch's nodes carry a few fF, so even a minimum-width tail discharges them in a fraction of a
  nanosecond; the design meets the row at 0.58 to 0.68 ns with margin. The design was not slowed
  to catch the fault. The planted fault is therefore the dropped-decimal slip L = 0.15 -> 15
  (tail W/L 100x small): trip search pinned at its window edge, q rising 7.8 ns after lat at
  ss_hot and 5.7 ns at ss_cold, no t_decide_ns (signoff, cmp_delay, patched copy).

- **A clock-generator instance in the benches costs 40x the run time.** With ip/clkgen.spice
  driving the phases (with its rated loads) a cmp_delay run took about 6.5 min against 10 s with
  pulse sources, which would put a 30-sample cmp_offset far beyond 1 minute a run. Its figures
  matched the pulse-source bench within 0.03 ns (t_decide_ns 0.440 tt, 0.587 ss_hot, 0.650
  ss_cold, 0.342 ff_cold). Fix: both benches keep pulse-source phases timed as the clock
  generator's (0.5 ns early-phase lead, 0.4 ns gap, lat 0.5 ns after pa), 200 ps edges, 50 ohm.
