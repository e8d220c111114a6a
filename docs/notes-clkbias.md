# Design notes: clock generator and bias block

Failures met while designing ip/clkgen.spice and ip/bias.spice (what failed, its cause, its fix).
Runs named "by hand" are the committed decks run with ngspice in a scratch folder with the kit
models (`.lib ... sky130.lib.spice <corner>`) and the kit standard cells included; runs named
"signoff" are `signoff sim signoff/adc.toml startup --corner X`.

## Clock generator

- **A kit delay cell aborts every ss run.** dlygate4sd3_1 stopped ngspice at ss_hot and ss_cold
  with a fatal BSIM4 parameter check (negative Pclm/Dsub in the ss bin of its
  pfet_01v8_hvt W = 0.42 um, L = 0.5 um devices). Cause: the kit's ss model has a bad bin at
  that size. Fix: the early-phase and latch-clock delays use clkdlybuf4s50_1 and
  clkdlybuf4s25_1, which run at every corner. Other kit cells that have the same device have
  the same problem.
- **The early phase led by 66 ps, not 300 ps.** With one dlygate4sd1_1 (about 145 ps at tt) as
  the delay that holds p1 up after p1e falls, p1e fell only 66 ps before p1 at tt (by hand, tt).
  Cause: the cell is much faster than its name suggests, and the output paths take back part of
  its delay. Fix: clkdlybuf4s50_1 followed by clkdlybuf4s25_1. The lead is now 0.43 ns at
  ff_cold and 0.78 ns at ss_cold.
- **Latch-clock edges were 0.78 ns.** A clkbuf_4 into 0.2 pF, driven from a delay cell's slow
  output, gave 0.78 ns from 10% to 90% at tt. Fix: a clkbuf_16 after the delay cell. Now
  0.19 to 0.29 ns.
- **Phase edges over 300 ps at the slow corners.** Drivers ending in two, then three, clkinv_16
  gave 0.34 ns at tt, then 0.33 ns at ss_hot and ss_cold. Fix: clkinv_4 -> clkinv_16 ->
  4 x clkinv_16, with one clkinv_4 as the extra inversion of each true output and nand2_2
  driving both paths. Edges are now 0.16 to 0.25 ns. The true/complement skew went from 80 ps
  to 50 ps at ss_hot.
- **The bench ran its transient twice.** A `.tran` line plus a `.control` block with `run`
  repeated the analysis; on the second pass every `.meas param` failed. Fix: the clkgen deck
  has no `.control` block.

## Bias block

- **A minimum-width long pfet has no valid ss model.** pfet_01v8 W = 0.42 um, L = 20 um (the
  start-up pull-up) failed the BSIM4 check at ss (negative Pclm). Fix: L = 15 um, which runs
  at every corner and gives about 0.7 uA at tt.
- **vcmi from a pfet diode over an nfet diode sat at 0.69 V.** Cause: pfet_01v8's |Vt| is close
  to 1 V, so a pfet diode at microamps drops 1.1 to 1.3 V. A divider of two nfets (the upper one
  with its gate and drain at vdd) gave 0.81 to 0.93 V over the corners, because it tracks
  vdd/2 and the ss corners run at 1.7 V. Fix: a replica level and a follower. vr is the VGS of
  an nfet diode (W/L = 0.75) at the reference current, and the reference current rises where Vt
  rises, so the two drifts partly cancel. A 6x nfet_01v8_lvt source follower with matched 6x
  sinks copies vr to vcmi, whatever vdd is: 0.88 to 0.93 V over the four corners (signoff
  startup).
- **A pfet diode load at 10 uA sits below 0.6 V.** The bench's stand-in for the OTA's ib pin,
  first a pfet_01v8 W = 4, L = 1 diode, put the ib node at 0.39 V (ss_cold) to 0.54 V (tt). Cause:
  pfet_01v8's |Vt| is about 1 V. With W = 20, L = 1 the node is at 0.51 V (ss_cold) to 0.71 V.
  The outputs hold 10 uA within 2.5% from 0.3 V to 1.5 V (by hand, DC sweep, tt and ss_cold), so
  the bias block works either way. The OTA's ib diode, however, needs W/L of about 20 or more if
  its node is to stay near 0.6 V at ss_cold.
- **Replica headroom at ss_cold.** There vg reaches 1.58 V on a 1.7 V supply, so the replica's
  pfet current source (MP4) is at the edge of triode. The follower's current is 8.3 uA a unit
  against 9.4 uA in the reference. vcmi still reads 0.904 V. This is not fixed in the first cut:
  it can be fixed by a wider follower unit, or by a low-threshold replica stack.
- **Check that the start-up is needed.** A copy of the block with the injector's gate tied to
  vss stays at 4 pA through the whole 100 us ramp, and the startup bench prints no figure ("the
  final current is 100 % away from the operating point"; by hand, tt). With the injector, the
  reference follows the ramp: half current at vdd = 1.26 V, and settle_us = 0 at every corner.
  With a 1 us ramp and an .op with no nodeset (as a converter run starts), the .op finds the
  running state, and the current settles 18 ns after the supply at ss_cold (by hand).
