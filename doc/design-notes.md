# Design notes

Each design failure met on the way: what failed, its cause, its fix. Figures are from the
transistor schematic; each names its run ("signoff" is `signoff sim signoff/adc.toml BENCH
--corner X`, "by hand" a deck run directly with ngspice on the same kit files).

## Integration: MDAC, stage, converter core, benches

- **Sampling switches near threshold at ss_cold (design review R8).** The first MDAC sampling
  gates (nfet_01v8_lvt 8 um + pfet_01v8 8 um) read 380 ohm at tt but 2.0 kohm at ss_cold with the
  channel at 0.9 V, and 10.8 kohm at the swing ends (bench ron). Cause: at 1.7 V with the channel
  at 0.9 to 1.0 V both devices are near threshold, body effect included. Fix so far: 16/16 um
  gates, 190 ohm at tt, 1.0 kohm at ss_cold (5.5 kohm near 1.0 V); 24/24 um still read 3.7 kohm,
  so width alone cannot meet the budget at ss_cold, and the input switches are to be bootstrapped
  (signoff/pending).
- **The clock generator's kit drivers made the converter unsimulable in CI time.** A 400 ns slice
  of the residue bench took 240 s; the first whole-converter run was on course for well over an
  hour. Cause: each phase driver ended in four clkinv_16 cells, 40 single-finger devices each, so
  the eight drivers were 1,700 of the converter's 4,000 devices. Fix: hand-drawn tapered inverters
  of the same widths, one device a polarity a stage; the same slice then took 7 s, and every clock
  figure stayed in range (bench clkgen at the four corners).
- **Multi-finger devices stop ngspice at some corners.** The first hand-drawn drivers used nf=4
  to 16; a whole-converter run stopped with "u0 at current temperature is not positive" on
  nfet_01v8 W = 6.72 nf = 8 at tt. A sweep by hand over the four corners showed fingers of 0.42,
  0.84 and 1.0 um (nf > 1) failing the kit's BSIM4 parameter check at one corner or more, while
  single-finger devices of the same total widths pass everywhere. Fix: single-finger devices in
  the schematic.
- **XSPICE tripled the whole converter's run time.** With the logic's d_cosim and bridges in the
  deck, ngspice lowers trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice
  'A' devices"): about 100 ns of simulated time a minute. Fix: `set xtrtol=7` keeps the default
  time-step control that every other bench uses, and `option klu`: about 260 ns a minute at tt (a
  simulator option, not a design change).
- **The top-plate switches lagged the sampling instant by 1.1 ns.** The first whole-converter run
  at tt read 4 LSB of code error (by hand, `python3 benches/conv.py --hand tt`). A fit of the
  error against the input's slope at the sampling instants gave a 1.1 ns lag and a -1.6% gain
  error, with 0.7 LSB left over. Cause: while the input moves, each side's 600 fF draws C dv/dt
  through the top-plate switches to vcmi, whose 2/2 um gates (about 1.5 kohm) add their R C to
  the sampling network. Fix: 16/16 um gates to vcmi and a third 16/16 um gate shorting the two
  summing nodes. The gain error is the OTA's settling (next entry).
- **d_cosim adds about 1 ns to the logic's output.** A bench of a pass-through module showed
  d_cosim's outputs 1.03 ns after their inputs, whatever the module's timescale. It is harmless
  here: the logic captures codes at least 15 ns from any change and its word is read half a
  period after dclk; it is written down so that nobody reads the delay as the logic's.
- **The flip-around switches were kilohms at ss_cold.** With the input switches bootstrapped and
  the top plates fixed, residue at ss_cold still read 8.2 mV (signoff, residue, no mismatch), on
  the D = +/-1 levels between 125 and 230 mV. Bootstrapping the two refp DAC gates alone changed
  nothing there (8.2 mV; tt fell from 0.50 to 0.28 mV). Cause: the 6/6 um feedback gates carry Cf's
  current inside the OTA's loop at the output's level (0.65 to 1.15 V), where at 1.7 V and -20 C
  neither device of a plain gate conducts well. Fix: bootstrapped feedback switches: 0.79 mV at
  ss_cold; the refp DAC gates stay bootstrapped too (1.15 V leaves only a weak pfet in a plain gate).
- **A 16 um bootstrapped feedback switch moved the OTA's switched common mode.** ota_pm's
  operating-point check read 10.3 mV at tt and 12.7 mV at ff_cold (limit 10 mV), and printed no
  pm_deg. Cause: at each turn-off the boosted 16 um device dumps its channel charge on the
  outputs, and the CMFB settles the switched steady state away from the .op. Fix: a 4 um main
  device for the feedback and refp DAC switches (about 220 ohm, 66 ps with 300 fF): 4.9 and 9.5 mV
  (signoff, ota_pm); residue 0.35 mV at tt and 0.75 mV at ss_cold (signoff, no mismatch).
- **A .op cannot charge a boost capacitor.** With bootstrapped feedback switches ota_pm read
  41 degrees at ss_cold: in the .op the closed bootstrapped switches sat at their unboosted gate
  level (about vdd - 2 Vt) and the .ac saw kilohms. Fix in the bench, not the design: each closed
  bootstrapped switch's gate is held at its input plus 0.9 vdd (its measured gate drive) through
  1 ohm for the .op and .ac runs, and the 1 ohm is altered to 1e15 ohm before the R4 transient, so
  the transient that checks the .op runs the real boost circuits.
- **The converter bench ran out of time in CI.** In the first whole `.ci/run` (clean clone,
  2992 s wall) the conv bench was stopped at its 40-minute limit at ss_cold, after its transient
  had finished (code error 2 LSB) but during the agreement's characterization, and at ff_cold
  during the transient. Cause: with eight runs sharing 8 cores, one corner's transient takes 31
  to 35 minutes (1874 s at ss_hot, 1948 s at tt, 2120 s at ss_cold), more than twice the
  architecture's 15-minute budget; the bootstrapped switches added about 400 devices and sharp
  gate edges. Fix for now: the bench's limit is 90 minutes. Not yet fixed: the run time itself;
  what has been done is in the entries above (hand-drawn clock drivers, xtrtol, KLU), and what is
  left is device count (the OTA's 32 repeated tail units, the encoder's kit cells) and the time
  step around the bootstrapped switches' edges.
- **The residue tail and the slow-corner history errors.** Traced in the OTA section's entries 7
  and 8; the fixes went into the measurement code and the MDAC (below there).

## OTA

Design failures met while sizing the first cut, each with what failed, why it failed and how it
was fixed. Figures come from ngspice runs of the ota_pm network, either by hand (kit `.lib` at the
process corner) or through `signoff sim signoff/adc.toml ota_pm --corner X` where that is stated.

### 1. The R4 operating point failed when the DC paths were 1 Tohm
- What: the first ota_pm run (tt, by hand) put the output common mode at 0.21 V in .op. The
  transient of the same network settled 172 mV away (op_err_mv = 171.7), so the bench printed no
  pm_deg and the a0 figure came out negative.
- Cause: the summing nodes and the CMFB control node are not floating in the model. The off
  transmission gates and the junctions on them leak (about 0.1 to a few Gohm in all), and a 1 Tohm
  path loses to that leakage. The control node then sat where the leakage put it, and the output
  common mode ran to the rail. A plain path from the control node to its nominal bias would also
  be wrong: the refresh capacitors hold v(ctrl) - v(vbn) = output CM - (refp + refn)/2, not
  v(ctrl) = v(vbn).
- Fix: 10 Mohm bench-only paths. One runs across each Cf, and one runs from the control node to
  a bench expression, v(vbn) + output CM - (refp + refn)/2, which is the DC state the refresh
  capacitors reach over many periods. 10 Mohm is far above every capacitor's impedance near the
  100 MHz crossover. op_err_mv is now 0.5 to 1.8 mV at the four corners (signoff sim).

### 2. Multi-finger nMOS mirrors carried 7% more than their single-finger reference
- What: the output common mode sat 28 mV low at tt with vctrl 28 mV under vbn.
- Cause: nfet_01v8 W=15 nf=6 (2.5 um fingers) carries 63.6 uA where six 2.5/1 single fingers
  carry 59.5 uA at the same bias (+7%; nf=2 gave -0.8%). The tail and the bottom sources were
  multi-finger and the reference was a single finger.
- Fix: every nMOS mirror device (tail, bottom sources, bias sinks, reference) is now made of
  repeated single-finger 4/1 um units.

### 3. A plain pMOS diode on ib drops below 0.6 V at ss_cold
- What: pfet_01v8 |Vt| is 1.07 to 1.11 V at ss, -20 C. A diode at the current density of the
  pMOS sources needs about 1.2 V of Vsg, which leaves the ib pin at about 0.5 V at 1.7 V. The
  interface asks for at least 0.6 V.
- Fix: the ib diode is wide (40/0.5 um, 0.25 uA/um, near weak inversion). The ib pin now sits
  at 0.62 V at ss_cold and 0.85 V at ff_cold. The pMOS source bias vbp comes from a separate
  wide-swing diode fed by nMOS sinks at the sources' own density.

### 4. Gain at the swing ends was short at ss_hot
- What: the first sizing (pMOS sources 140/0.5 um at 280 uA, 120 uA cascode branch) gave
  a0_db = 65.4 and a0_min_db = 62.1 at ss_hot, against a goal of at least 66 (design review R6).
- Cause: the pMOS sources had only 0.28 V of drain voltage and L = 0.5 um (gm/gds about 31).
  The fold node resistance was therefore about 9 kohm. The pMOS cascode reached the edge of
  saturation at 1.15 V out (gm/gds about 39).
- Fix: the branch current is halved to 60 uA, so the cascode runs near weak inversion and its
  Vdsat is low. The sources are now 220/1 um, and vbpc gives them about 0.3 V. Result (signoff
  sim, ss_hot): a0_db = 70.5 and a0_min_db = 66.9.

### 5. Phase margin close to the limit at ss_cold
- What: with 90 um pMOS cascodes, pm_deg was 64.4 at ss_cold (by hand), with the loop crossover
  at 246 MHz against 130 to 140 MHz at the other corners.
- Cause: the feedback factor rises at high frequency. At ss_cold the switches' resistance
  isolates more of the load and of Cs, so |T| falls at only about 16 dB/decade between 10 and
  100 MHz. The crossover then lands where the fold-node pole (cascode gm against its own gate and
  the sources' drains) costs phase.
- Fix: the cascodes were narrowed to 60 um, taking their gate capacitance off the fold node.
  pm_deg is now 65.5 at ss_cold (signoff sim). More margin would come from a larger cascode
  current (80 uA gave 66.6 deg), but that costs gain at ss_hot.

### 6. Output common mode 30 mV low at ff_cold
- What: with 2 of 6 bottom units on the CMFB, the output common mode was 0.870 V at ff_cold.
- Cause: the reference unit had 0.17 V of drain voltage against 0.24 V on the tail. The tail was
  about 3% strong, and the small CMFB share needed a large control offset to correct it. In an
  SC CMFB that control offset becomes output common-mode error one for one.
- Fix: vbnc was raised (XNC 0.75/2 um), which puts the reference, the bottom sources and the
  tail near the same drain voltage. The split is now 3 fixed and 3 CMFB units. The output common
  mode is now 0.888 to 0.902 V at the four corners (.op, by hand).

### Traced in 7 and 8 below: slow tail in the amplification step at ss_hot
- A 0.5 V differential output step was run in a scratch copy of the ota_pm network (input +/-125
  mV, code 0, DC paths across Cf removed). It reached 0.4966 V 15.6 ns into the phase and
  0.4981 V at 19.5 ns, still rising with a time constant of about 4 to 5 ns. The ideal final
  value is about 0.4995 V.
- These changes did not remove the tail: 4/4 um CMFB switches, a 1 uF capacitor holding vbpc
  (which does get kicked by 100 mV), and taking out the comparators. Two candidates remain. One
  is the common-mode recovery after asymmetric slewing: the output common mode rises 60 mV, and
  the CMFB loop crosses over at only 17 to 23 MHz. The other is a low-frequency doublet, since
  |T| falls at only 16 dB/decade from 10 to 100 MHz.
- The residue row (settling share 0.35 mV) is likely to see this tail. This is the next thing to
  fix.

### 7. The residue figure at tt is read inside the clock-edge kick, not at a settled value
- What: `signoff sim signoff/adc.toml residue --corner tt --samples 0` gives err_mv = 2.46 (worst
  at +480.8 mV); ff_cold gives 2.59. The error has the shape e = -0.0084 vin (about -2 mV for
  D = +1 at zero residue, +2 mV for D = -1), i.e. the sampled input looks 0.4% small while the DAC
  term is exact. The same deck with the period doubled (every PWL time scaled by 2, by hand) gives
  the same 2.46 mV, so it is not settling; a run with a behavioural OTA (by hand) keeps the same
  -0.8% slope, so it is not the OTA.
- Cause: measure/residue.py reads vin at the 50% fall of p1e and the residue at the 50% fall of
  p2e. Both instants lie inside the kick that the top-plate switches inject as they open: the
  input node behind the 100 ohm source drops by 3.5 mV (vinp side) and 1.7 mV (vinn side) for
  vin = -480 mV, a 1.6 mV differential glitch that grows with vin because the 16/16 sampling gates
  conduct differently at 0.66 V and 1.14 V; o1 carries a similar 1.2 mV glitch from the next
  stage's switches. Both top plates have already opened at that point (the n-device stops near
  1.3 V of gate), so neither glitch is part of what is sampled. Read 0.3 ns before the same 50%
  crossings (scratch analysis of the same residue.dat), the error is 0.50 mV at tt, 0.43 mV at
  ff_cold; at the 97% crossing 0.40 and 0.51 mV.
- Fix (outside this cell): read vin from the source behind the 100 ohm, or both figures just
  before pse starts to fall (a fixed 0.2 to 0.3 ns before the 50% crossing, or the 97% crossing).
  Applied: measure/residue.py takes the input from the source (sinp - sinn) and the residue where
  p2e's fall crosses 90% of vdd; measure/codes.py takes the converter's input from the source too,
  at the architecture's instant.

### 8. The slow tail and the history errors at ss_hot and ss_cold come from the MDAC top-plate switches
- What: residue --samples 0 gives err_mv = 12.5 at ss_hot (worst -127.6 mV) and 302 at ss_cold.
  The large errors fall on the first level after a change of code (the first level, the first of
  each band, -127 mV right after +480 mV): a memory of the previous period. With the period
  doubled (by hand) ss_hot reads 0.54 mV before the edges, so nothing static is wrong.
- Cause: the summing nodes are held at vcmi during sampling by 2/2 um gates (mdac.spice XTP,
  XTN). At the start of sampling the bottom plates jump from (output, DAC level) to the new input
  and kick the top plates by up to +/-200 mV a side; at ss_hot the 2/2 gate relaxes them with a
  time constant of about 4 ns (vx_d -394 mV at the start of the phase, still -4.75 mV at the end
  for vin = -127 mV after +480 mV, probed by hand). The sampled charge then carries the previous
  period. The same switch in the next stage sits in series with its 600 fF, so at high frequency
  the OTA sees that load through kilohms: a pole-zero pair in the load (the 16 dB/decade slope of
  |T| in 5), and, after each amplification step, the next stage's top plates creep back to vcmi,
  drawing current from the output through the last nanoseconds of the phase (the slow tail).
  ota_pm agrees: with 2/2 um the loop crosses at 238 MHz at ss_cold (the load hidden) against
  128 to 139 MHz elsewhere.
- Shown by (private copy, mdac XTP/XTN 8/8 um, OTA unchanged): ss_hot err read 0.3 ns before the
  edges 0.43 mV (10.9 with 2/2); ss_cold 2.6 mV (298 with 2/2), residue figure as printed 3.47
  (ss_hot) and 11.1 mV (ss_cold), since larger gates make the edge kick of 7 larger. ota_pm with
  8/8 um: pm_deg 82.5 (tt), 92.0 (ss_hot), 80.8 (ss_cold), 78.1 (ff_cold); a0_min_db 66.9 at
  ss_hot, unchanged.
- Fix (outside this cell): top-plate gates of 8/8 um or more in the MDAC, together with the
  measurement instant of 7. 16/16 um gives no further gain at ss_cold (2.8 mV before the edges).
  Applied: 8/8 um gates to vcmi, beside the 16/16 um differential short (MDAC, top-plate switches).

### Open: slewing at ss_cold for the levels next to the thresholds
- With 8/8 um top-plate gates, ss_cold still reads 2.6 to 2.8 mV before the edges at the D = +/-1
  levels next to the thresholds (+146, +123, -123 mV), where the DAC and Cf steps add up to the
  largest initial summing-node error; with the period doubled the same deck reads 0.37 mV, so it
  is time. The falling output can only sink the 60 uA branch current (the rising one gets
  160 uA), so a 0.25 V fall a side takes about 5 ns into 1.3 pF, and the output common mode
  rises by up to 90 mV, which the CMFB (crossing near 19 MHz) then pulls back over about 10 ns.
  Candidate: a larger branch current (60 uA was chosen for gain at ss_hot, entry 4), traded
  against a0_min_db at ss_hot; not tried yet.

## Comparator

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

## MDAC input sampling switches

Failures met while replacing the MDAC's four input sampling transmission gates by bootstrapped
switches (design review R8), each with what failed, its cause and its fix. Runs named "signoff"
are `signoff sim signoff/adc.toml BENCH --corner X --samples 0`; runs named "by hand" are the
switch alone in a copy of bench ron's transient (kit models at the corner through
benches/deck.py's hand header, no mismatch), with the switch's inner nodes written out.

- **The transmission gates could not track at ss_cold.** The 16/16 um gates read
  ron_mid_ohm = 994 and ron_max_ohm = 5486 at ss_cold (signoff, ron; 541 and 901 at ss_hot,
  190 and 626 at tt, 88 and 269 at ff_cold) against about 90 ohm in the tracking budget
  (architecture, Budgets: code error). Cause: at 1.7 V and -20 C both devices are near threshold
  with the channel near 0.9 to 1.0 V. Fix: a clock-bootstrapped nfet_01v8_lvt switch (mdac_bsw):
  ron_max_ohm = 55, 54, 78, 41 at tt, ss_cold, ss_hot, ff_cold (signoff, ron), within 5% over
  0.65 to 1.15 V.

- **The boost capacitor's bottom plate fell 0.3 to 0.4 V below vss at turn-on.** In the first
  cut (x to vss on psb, no head start) x dipped to -0.41 V at tt (by hand), and MPP and MNP1 saw
  vdd + 0.4 V gate-drain and gate-source for about 0.1 ns. Cause: psb releases x before the gate
  has risen; while x floats, the charge that g takes from CB pulls both plates down until MNA
  conducts. Widening MNA and narrowing MPG only reduced it to -0.2 V. Adding a switch on ps from
  the input to x made it worse in another way: t rose to vdd + vin while g was still low, so MPT
  conducted backwards into vdd (vgs 2.2 V) and the gate drive fell from 1.58 to 1.48 V. Fix: MNK
  (on ps) lifts m, and through MNG1 lifts g, from vdd to about vdd - Vt at the start of ps; MNA
  turns on and MPT off before CB gives its charge. x now dips about 0.1 V (by hand, every corner)
  and the gate drive rose to about 1.6 V at tt (1.57 to 1.61 V over the levels).

- **x grounded on psb drew a crowbar current from the input at turn-off.** With MNX on psb, x is
  pulled to vss while MNA still connects it to the input: about 100 fC a period left the input at
  turn-off (by hand, tt) against about 50 fC (the gate's coupling) with MNX on pa. Fix: MNX on pa
  (ps and pa never overlap); CB still has pa's 19 ns to recharge (within 1 mV in about 4 ns).

- **The ron bench's averaging printed a figure of its own.** A `meas ... avg` inside the .control
  loop prints `iavg = ...`, which signoff read as a figure (signoff, ron). Fix: the current is
  linearized to 0.02 ns and averaged by index ranges (`mean(iab[i1,i2])`), which prints nothing;
  the result matched the meas version to the last digit (52.5 and 53.804 ohm at ss_cold).

- **Not fixed here: MNG1 drain-source on the turn-off edge.** MNG1 passes g's discharge with up to
  vdd + 0.3 V drain-source for under 0.1 ns at vin = 1.2 V, ss_cold (by hand); a wider MNG1 or a
  narrower MNG2 lowered the peak by only about 0.05 V. In steady state its drain-source is
  vin + V - m, under vdd for vin below about 1.3 V.

## Clock generator and bias block

Failures met while designing ip/clkgen.spice and ip/bias.spice (what failed, its cause, its fix).
Runs named "by hand" are the committed decks run with ngspice in a scratch folder with the kit
models (`.lib ... sky130.lib.spice <corner>`) and the kit standard cells included; runs named
"signoff" are `signoff sim signoff/adc.toml startup --corner X`.

### Clock generator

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

### Bias block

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

## Simulation time

The converter bench took 31 to 46 minutes a corner and a whole CI run about 350 core-minutes on
the first cut, so a 2-core machine could not land it. Each entry gives what was slow, its cause
and the change, with the run that measured it. "Direct" runs are signoff's composed deck run with
ngspice in a scratch folder, the same deck before and after, on the same loaded machine.

- **Repeated mirror units cost a device evaluation each.** The OTA drew its 320 uA tail as 32
  single-finger 4/1 um instances and its bottom sources as 12 more; the bias block repeated its
  beta-multiplier, follower and sink units. A transient's time goes almost wholly into device
  evaluation (ngspice's rusage: 52 of 65 s in loading, 2 s in the matrix solve, residue deck),
  so each unit costs as much as a device that does work. Cause: the first cut avoided m= after
  multi-finger forms read 7% off their single-finger reference. Fix: one kit device with
  `m=N mult=N` for each group. A direct check at tt gave the m=32 device exactly 32 times one
  unit's current (442.18 uA both ways), while a single W = 128 um device read 8.6% more; mult
  scales the kit's mismatch draw by the group's area, and each side of the OTA keeps its own
  draw. The OTA went from 81 to 41 devices and the bias block from 40 to 22.
- **The maximum time step held every run to 0.2 ns.** The converter and residue decks set a 0.2 ns
  ceiling on the step. Between edges the truncation-error control takes longer steps on its own.
  A 1 ns ceiling cut the Newton iterations of a 600 ns converter slice by 22% (25,977 to 20,291)
  and of the residue deck by 23%. trtol = 15 (the converter sets it through xtrtol) cut the
  residue deck's iterations by a further 26% and moved err_mv by 0.002 mV at tt (direct runs).
  The simulator's device bypass was tried too and rejected: 15% faster, but err_mv moved from
  0.30 to 0.54 mV.
- **The clock generator in block benches.** The residue bench and the model's characterization
  decks ran ip/clkgen.spice (213 devices, more than half a stage) to make their phases. Pulse
  sources timed as its outputs at typical (0.5 ns early-phase lead, 0.4 ns gap, latch clocks
  0.5 ns after their phase), 200 ps edges through 50 ohm, halved the residue run (3 min 38 s to
  1 min 40 s, signoff sim at tt) and moved err_mv by 0.02 mV; the comparator benches already did
  the same. The converter keeps the real clock generator.
- **A whole-converter run spends minutes before its first time step.** ngspice's own timing of a
  600 ns converter slice (direct run, machine loaded) gave 219 s of subcircuit and parameter
  expansion and 55 s of parsing against 244 s of transient analysis. The kit's continuous models
  are subcircuits with parameter expressions, expanded once for each of about 2,500 devices. Not
  fixed: it is about an eighth of a whole run.
- **The whole converter's first operating point failed at ff_cold.** In run C (clean-clone
  `.ci/run`, commit 417f14f) the converter at ff_cold stopped before its first time step: gmin and
  source stepping failed and the transient operating point reported "timestep too small" on the
  body node of a comparator's sampling switch in stage 2. Every top plate and sampled node is a
  floating capacitor node in the .op. Fix: `option rshunt=1e12` in the converter deck (1 Tohm
  from every node to ground: 1 pA a volt, nothing over a 5 us run); the same deck then converged
  by true gmin stepping (direct run, ff_cold). In run D the converter at ff_cold ran past the
  bench's 45-minute limit (its transient is the longest of the four); the limit is now 60.
- **What did not help.** The output bridges' 10 ps edges (500 ps gave the same iteration count),
  looser abstol or vntol (more rejected steps), Gear integration (more steps). reltol = 2e-3 cut
  iterations by 11% but was not taken, since it loosens every figure's convergence.
- **Result.** The converter's transient at tt took 1735 s against 2490 s for the same run on the
  previous netlist, both by hand on the same loaded machine (`python3 benches/conv.py --hand tt`).
  95 of the 100 codes are equal. Samples 37, 51, 55, 82 and 87 differ by one code each (the worst
  error stays 1 LSB), because the sampling instant that the measurement reads from p1e moved with
  the time steps by up to 0.32 mV of input, and those samples sit where the converter's own
  tracking lag already puts them next to a transition.

- **Where the converter's time goes.** ngspice's rusage on a 20-period converter slice at tt
  (the deck that signoff composes, run by hand with the machine otherwise idle) gave 172.8 of
  213.2 s of transient analysis in device loading, 21.3 s in factoring and 6.6 s in solving, after
  129.6 s of subcircuit and parameter expansion and 40.9 s of parsing. The circuit holds 2,601 kit
  MOSFETs and 534 MIM units, 14,157 equations (the kit's models carry a body-resistor network),
  and the process holds 2.4 GB, because every kit device is a subcircuit with its own copy of
  about 48 bin models. One load pass costs 7.4 ms, about 2.8 us a device, twice the figure of the
  two-stage residue deck, whose devices fit the caches better. The step control takes about 146
  accepted points a period (19% more rejected): some 60 in the first 4.5 ns after each clock edge,
  at 50 to 120 ps, where the phases, the latch clocks, 15 comparator decisions, the DAC selects
  and the OTAs' slewing follow one another, then the 1 ns ceiling to the next edge. Each point
  takes 6.7 Newton iterations at tt and 10.2 at ff_cold, which is why ff_cold runs 1.8 times as
  long as tt (the residue deck: 6.9 against 4.6 iterations a point, and 2.0 times as long).
- **Simulator settings, second round.** A six-period slice at tt, each change alone against the
  same slice (64.0 s of analysis, 6,671 iterations, 842 points):

  | Change | Analysis (s) | Iterations | Points (rejected) |
  |---|---|---|---|
  | none | 64.0 | 6,671 | 842 (160) |
  | abstol = 1e-10 | 61.2 | 6,628 | 839 (160) |
  | vntol = 1e-5 | 63.2 | 6,853 | 853 (159) |
  | chgtol = 1e-13 | 60.7 | 6,345 | 566 (70) |
  | reltol = 2e-3 | 66.0 | 6,893 | 642 (86) |
  | newtrunc | 61.8 | 6,671 | 842 (160) |
  | Gear integration | 94.8 | 9,713 | 1,443 (512) |
  | no rshunt | 66.8 | 7,131 | 875 (190) |

  None gains more than 5%, so none was taken. itl4 of 5, 10 or 20 gave the residue deck at
  ff_cold exactly the same 65,471 iterations.

- **A shorter start-up and a coarser step ceiling.** The converter bench with 4 start-up periods
  instead of 10 (the sine's phase moved by 280.8 degrees so that the same 100 inputs are
  sampled) ran 1290 s at tt, and with a 2 ns step ceiling as well 1252 s, against 1160 s for the
  unchanged bench (signoff sim, the machine shared with three to five other runs in each case,
  so the three times do not rank the settings). The unchanged bench gave exactly run E's 100 codes;
  the 4-period start-up moved 8 codes by one (samples 9, 10, 31, 34, 46, 48, 75 and 98, each
  within 2.2 mV of an ideal transition) and the 2 ns ceiling one more, so the converter has not
  reached its working state after 4 periods. Not taken.
- **The converter on the drawn cells' extraction.** With Magic's parallel fingers merged into kit
  devices with m and mult (layout/merge.py, `make extracted`: OTA 195 to 51 device lines, MDAC 282
  to 188, comparator 80 to 66, stage 709 to 430, capacitance unchanged), the converter's
  transient took 1559 s at tt and 2259 s at ff_cold (signoff sim, shared machine), about a third
  longer than the schematic, and read 1 LSB at both. Under CI load ff_cold would pass the bench's
  60-minute limit, so the converter's configuration keeps the schematics.
- **The converter at ff_cold ran past its 60-minute limit (run H).** Its transient took 3527 s
  where run F's took 2731 s, and the agreement's characterization did not finish inside the hour.
  Cause: the model bench's new noise, trip-point and spread decks and stage 7's own
  characterization run three decks at a time at each corner, so the eight cores carried more
  work while the converter ran; a scratch model-records run also shared the last ten minutes.
  Fix: conv's limit is 80 minutes, under the 90 that no bench may keep.

## Common mode of the stage output

- **The stage's output sat 80 mV above the references' mean at the end of amplification.** The
  residue bench read the output common mode at 0.977 to 0.983 V at tt (cm_mv about 80) while
  vctrl - vbn was only -12 mV, and ota_pm's operating-point check read 4.9 mV at tt and 9.5 mV at
  ff_cold, ota_pm7's 13.4 mV at ff_cold (no pm_deg). By a charge balance over one period the
  refresh capacitors left the control node about 9 fC short every period. Ideal switches in
  place of either half of the CMFB's transmission gates changed nothing (cm_mv 85 and 90, direct
  runs), so it was not their injection, and removing the output-reset switch changed nothing
  either. Cause: Cr left the outputs on ps, after pa had fallen; in that gap the stage's own
  switches open and kick the output common mode down by about 200 mV, and Cr carried that kicked
  state into its refresh, so the loop set the kicked common mode, not the held one, to the
  references' mean. Fix: Cr's output-side switches run on the early amplification phase (the
  phase the next stage uses as its pse, which falls 0.5 ns before pa), a new OTA port pair cmc and
  cmcb and a stage port pair pae and paeb. cm_mv is now 8.4 (tt), 8.5 (ss_hot), 6.5 (ss_cold),
  10.7 (ff_cold), and err_mv fell to 0.05 mV at tt from 0.3 (signoff sim residue, no mismatch).
  op_err_mv is 0.96, 0.40, 0.63, 1.96 (ota_pm) and 0.88, 0.35, 0.57, 1.85 (ota_pm7) at tt,
  ss_hot, ss_cold, ff_cold, and ota_pm7 prints pm_deg at every corner: 74.7 deg worst, ff_cold
  (signoff sim).
- **A code line with only a capacitor broke ota_pm's common-mode loop.** With the link cell in
  the OTA benches, the unused code lines were left as nodes that had a wire estimate and nothing
  else. .op then ran its gmin stepping into a state in which the common-mode loop measured
  -12 dB at DC and cm_pm_deg found no crossing. Fix: the benches tie those lines to vss; the
  figures came back to the previous ones (cm_pm_deg 92.3 at tt).
- **The held sample lagged the input by half a nanosecond at ss_cold.** With the early-phase CMFB
  the converter read 1 LSB at tt (lag_ns 0.31) and 2 LSB at ss_cold (lag_ns 0.52), where the
  16/16 um differential short between the summing nodes reads about 1 kohm at vcmi and sits in
  the sampling network's differential path (signoff sim conv; lag_ns is the shift of the input
  that fits the codes best, a diagnostic: the rows' instant stays the 50% fall of p1e). Fix: a
  48/48 um short: lag_ns 0.40 and 1 LSB at ss_cold (signoff sim conv). Residue at ss_cold moved
  from 0.43 to 0.58 mV on the previous OTA (more charge injection, common mode), inside the
  budget. It costs common-mode accuracy in ota_pm's network: its larger channel charge lands on
  the summing nodes each period, and op_err_mv rose from 0.96 to 3.7 mV at tt and from 1.96 to
  5.7 mV at ff_cold (run D), still inside the 10 mV check. A bootstrapped short did not work
  (next entry).
- **A bootstrapped differential short at the top plates spoiled bottom-plate sampling.** To cut
  the sampling network's lag at ss_cold, the 16/16 um gate shorting the summing nodes was replaced
  by a 16 um bootstrapped switch on pse: residue at ss_cold rose from 0.43 to 3.65 mV with a
  14.8 mV offset (signoff sim, no mismatch). Its boosted gate is discharged through two series
  devices and releases the summing nodes later than the plain gate did, so the top plates no
  longer opened before the bottom plates. Withdrawn.

## Residue bench

- **Levels beside the nominal thresholds miss the late decisions of a mismatched comparator.** The
  staircase had four levels 2 mV from +/-125 mV; under mismatch a comparator's own trip point sits
  up to about 25 mV away, so those levels were decided quickly and the short settling time that a
  late decision leaves the OTA was never exercised. Fix: the bench finds both comparators' own
  trip points in the same run before the staircase. The control block pauses the transient at
  25 ns into every period (stage 1 has decided and its switches are open), reads the stage's
  code, and sets the next period's input: samples 1 to 14 bisect the two trip points, seven
  steps each over 125 +/- 50 mV, alternating between the comparators, and double as the start-up
  periods. A first window of +/-24 mV was too narrow: under mismatch the trip points spread with
  a sigma of 10 to 12.5 mV, and two of the 80 searches of a whole CI run ended at its edge, where
  the levels "beside" the trip point were not beside it. A search that ends next to its window's
  edge now writes no record, so that run fails. The counted levels are the 24 across the range and 2 mV either side of each trip point
  found. At tt the run takes 1 min 40 s (signoff sim, loaded machine) and finds +123.9 and
  -125.4 mV with no mismatch.
- **Plain capacitors inside the stage would fail its LVS.** The stage carried 10 fF estimates on
  its summing nodes and 5 fF on each DAC select until drawn; signoff's LVS fails on ideal elements,
  and the drawn stage's extraction holds that wiring. They were taken out of ip/stage.spice; the
  output and code-line estimates live in ip/link.spice, which the converter and every bench that
  connects stages instantiate.

## Drawn cells

- **The first drawn comparator read a 39 mV threshold error from its extraction.** Its LVS
  matched, but cmp_offset on the extracted cell gave -38.95 mV at tt (schematic -0.53 mV) and
  cmp_delay found the trip point at 99.8 mV at ss_cold (signoff sim, signoff/core.toml). The
  threshold capacitors' parasitics were small and balanced; the latch's were not: x1 carried
  3.1 fF against 2.2 fF on x2, lat coupled 0.96 fF into o1 against 0.67 fF into o2. A StrongARM
  whose nodes carry a few fF turns a 1 fF imbalance into tens of millivolts. Fix: the latch is
  drawn once and mirrored about the cell's axis, the input pair is a cross-quad with dummies, and
  every net that crosses the axis runs between two identical neighbours. Extracted threshold
  error now +0.39 mV (tt), +1.93 (ss_hot), +11.3 (ss_cold), +0.19 (ff_cold); decision time 1.02 ns
  (ss_hot) and 1.41 ns (ss_cold) against 0.58 and 0.68 ns on the schematic (signoff sim,
  signoff/core.toml). The +11 mV at ss_cold is the threshold capacitors' bottom plates still
  settling when lat rises 0.5 ns after pa in the comparator benches (1 ns later: -0.22 mV, a
  scratch run); the clock generator gives 0.84 ns there (bench clkgen), so the benches are the
  harsher case. Open: a wider C2 switch would remove it.
- **The extracted OTA has five times the schematic's device instances.** The layout draws the
  tail and the mirrors as the units they are (32, 3 and 3), and Magic extracts each unit, so the
  extracted OTA holds 195 instances where the schematic holds 41 kit devices with m. The OTA's
  figures move little (pm_deg 83.0 at tt and 79.6 at ff_cold, crossover 90 MHz at tt against
  113 MHz; signoff sim ota_pm, signoff/core.toml), but a converter run on the extraction would take
  about 1.7 times as long. Open: a merged extraction (parallel units as one device with m, the
  capacitances kept) given to signoff as the cell's own extracted netlist. Done: `make extracted`
  (layout/merge.py) merges the parallel fingers; the converter's configuration simulates these
  netlists.
- **The model's characterization found no MIM unit on the extracted MDAC.** Its parser read
  `w=... l=...` in that order, and Magic writes `l=... w=...` (model bench, signoff sim at tt on
  the extraction: "no MIM unit on sump"). Fix: w, l and m are read in any order, with a test of
  both orders and of a unit without l.
- **The composed converter deck held two stages.** The deck composer dropped the includes of the
  leaf cells that signoff hands over but inlined ip/stage.spice beside signoff's flat stage;
  ngspice kept the first definition and warned. Fix: an include is dropped when signoff's
  netlist defines its subcircuit (benches/deck.py, tests/test_deck.py).
- **The converter on the extraction failed at the corners' edges (run G).** With every stage the
  flat extraction, ngspice found no operating point for the whole converter at ff_cold (gmin and
  source stepping failed; the last trouble node was a comparator input pfet's body in stage 7),
  the first stage's residue at ss_cold read 1.60 to 2.25 mV over the ten mismatch samples and
  4.96 mV in sample 3, and the model's characterization at ss_cold stopped because the extracted
  stage's codes differed between its short and long runs. The residue without mismatch was
  1.77 mV there already: the 2.6 pF of drawn wiring slows the amplification's settling, and the
  extracted comparator decides in 1.38 ns against 0.68 ns. No fix yet; the configuration keeps
  the schematics (doc/extracted.md, section 3).
- **The on-resistance decks found no mdac_bsw in a flat MDAC.** Fix: the 16 um sampling switch is
  also drawn alone (layout/mdac_bsw.py, the same cell the MDAC places), extracted and matched
  like the others, so the model's ron deck and bench ron simulate the drawn switch.

## Bootstrapped switch device voltages

Failures met while bringing every device of mdac_bsw inside the 1.8 V devices' 1.95 V range of
|Vgs|, |Vgd| and |Vds|, edges included. Runs named "signoff" are `signoff sim signoff/adc.toml
bsw_stress --corner X` (the crossing with `--corner ss_cold --at vdd=1.9`); "by hand" runs are
the bench, or one switch of each use clocked as in bench ron, run with ngspice on the kit files
of benches/deck.py's hand header. The bench's worst device voltage, before and after, is given
in the table below (signoff; before on a copy of the checkout with the previous mdac_bsw).

| Condition | vmax_v before | worst device before | vmax_v after | worst device after |
|---|---|---|---|---|
| tt | 2.004 | xfbp.mng1 vds | 1.850 | xdnn.mnk vgd |
| ss_hot | 2.021 | xdnn.mng1 vds | 1.754 | xdnn.mnk vgd |
| ss_cold | 2.063 | xfbp.mng1 vds | 1.761 | xdnn.mpk vgs |
| ff_cold | 1.976 | xsfn.mpp vds | 1.948 | xdpp.mnk vgd |
| ss_cold, 1.9 V | 2.090 | xfbp.mng1 vds | 1.956 | xdnn.mpk vgs |

- **MNG1 took vdd + 0.36 V on the turn-off edge.** Its gate sat at vdd, so its source m could not
  rise above vdd - Vt while g was boosted to vin + V, up to 3.05 V at 1.9 V: 1.6 to 1.8 V across it
  before the edge. On the edge MNG2 pulled m to vss in about 40 ps while g, which carries t and CB
  through MPG, had not yet moved (2.063 V at ss_cold, 2.090 V at 1.9 V; signoff). A second
  vdd-gated device in series cannot help, since its source too stays below vdd - Vt. Fix: the
  discharge stack is MNG1 gated by t, MNG2 gated by vdd, MNG3 on psb. MPG keeps t at or above g,
  so the middle node n stays within about 1.2 V of g on the way down and each device carries at
  most about 1.2 V (by hand, ss_cold, 1.9 V). MNG1 and MNG2 now read 1.92 V at most at 1.9 V (by
  hand, ss_cold and ff_cold).
- **x dipped 0.1 V below vss on the turn-on edge.** MPP and MNP1 saw vdd plus the dip (2.018 V at
  1.9 V; signoff). Cause: p followed ps, so MPG connected t to g while g was still near vss, before
  MNA conducted, and CB pulled its floating bottom plate down. Gating MNP1 alone by the head-start
  node m let p float up with t to 2.2 V (by hand). Fix: MPP and MNP1 are both gated by m, which
  rises with the head start, so p falls only once MNA holds x at the input.
- **Without a full-vdd head-start node the boost lost 0.1 V.** With m held only by MNK at
  vdd - Vt, g gave charge to n and m while boosted: V fell from 1.72 to 1.62 V at vin = 1.2 V,
  ss_cold, 1.9 V, and took 2 to 4 ns to settle (by hand, switch alone). Fix: MPK holds m at vdd
  while ps is high.
- **psb kicked m above vdd on the turn-off edge.** With a 4 um MPK, m rose 56 mV above vdd in the
  refp DAC switches at tt and MNG3 read 1.968 V at 1.9 V (by hand). Cause: psb's edge couples
  through MPK's and MNG3's gates before MNG3 conducts, fastest on the DAC selects. Fix: MPK 2 um
  and MNK 10 um, whose falling gate couples m the other way.
- **The ordered turn-on was slower.** With MPG at 2 um, g reached 90% of its boost 0.70 ns after
  ps at ss_cold against 0.52 ns before (by hand, switch alone). Fix: MPG 4 um, MNP1 2 um and MPP
  0.5 um: 0.53 ns. Residue and the loop figures hardly moved (err_mv 0.322 at tt and 0.689 at
  ss_cold against 0.321 and 0.658, `signoff sim signoff/adc.toml residue --samples 0`; pm_deg
  80.8 and 77.1 at tt and ff_cold against 80.8 and 77.0, signoff sim ota_pm). ron_max_ohm is
  55.07 at tt and 53.96 at ss_cold against 55.26 and 53.80 (signoff sim ron).
- **20 ps steps missed the turn-off peak.** The first bench read MNG1 at 1.947 V with a 20 ps
  maximum step, 1.995 V with 10 ps and 1.997 V with 5 ps (by hand, tt, previous circuit). Fix:
  10 ps steps throughout the transient.
- **The stage's common mode took ten periods to settle in the bench.** The OTA's common-mode
  control node and its capacitors start wherever the operating point leaves them, and the
  outputs' common mode reached 0.85 V only after six periods. Fix in the bench: a switch closed in
  the operating point alone ties that node to the level its loop settles to, so the outputs start
  at 0.90 V. The switches that are closed at t = 0 start unboosted, so the first period is run but
  not kept.
- **Open: the DAC selects overshoot the rails.** The refp DAC switches' MNK, MPK and MNG3 are
  gated by sp or sn and their complements, which the encoder's and4_2 and inv_2 drive up to 52
  and 56 mV beyond the rails at 1.9 V, -20 C: 1.956 V at that crossing and 1.948 V at ff_cold
  (signoff), where every other device stays within the clock phases' own 34 mV. A 5 fF wire load
  on each of sp, sn, spb and snb brings it to 1.942 V (by hand, ss_cold, 1.9 V). The remedy lies
  in the stage's select drivers or their wiring, outside this switch.
- **Open: more load on the phase nets.** The switch now puts 10 um of gate on ps (MNK) and 8 um
  on psb (MNG3, MPK) against 4 and 2 um before: about 130 um more of each on every phase net of
  the converter, roughly 0.2 pF, not yet seen by a converter run.

### On the drawn stage

Runs are `signoff sim signoff/adc.toml bsw_stress --corner X` on the merged extraction, and
`signoff sim benches/crossings.toml bsw_stress --corner x_ss_cold_hi` for ss, 1.9 V, -20 C.

| Step | tt | ff_cold | ss, 1.9 V, -20 C | worst device |
|---|---|---|---|---|
| first drawn stage | 1.975 | not run | not run | xdnn.mpk vgs |
| selects apart from their complements | 1.890 | 1.978 | not run | xdnn.mng3 vds |
| MPK 4 um | 1.881 | 1.976 | 1.985 | xdnn.mng3 vds |
| MCM, 16 um of gate on m | 1.848 | 1.941 | 1.968 | xssp.mng3 vds (ff_cold), xdnn.mnx vgd (crossing) |

- **The extracted select complement undershot to -175 mV.** In the MDAC each DAC select ran
  beside its complement, on the column's rails and across the bus: 12.1 fF between sn and snb,
  12.2 fF between sp and spb. When sn fell, snb (low, held by its inv_2) was kicked below vss
  before the inverter answered, and the refp DAC switch's MPK saw 1.975 V gate-source at tt.
  Fix: the rails run ps, psb, pa, pab, vss, sp, vdd, spb (outermost first), and on the bus no
  select runs beside its complement or a select of the other side. sn to snb is now 1.0 fF; the
  stage's vss reaches its rail on met2 over the clock rails.
- **The boost of g and x lifted m 66 to 76 mV over vdd at ff_cold.** m carries 2.5 fF of wiring
  to g, 2.7 fF to x, 2 fF to p and MNP1's channel to x and p; when the boost rises, MPK (2 um)
  cannot hold m, and MNG3's drain-source voltage read 1.978 V. A 4 um MPK, the widest the drawn
  cell holds, took 11 mV off the sampling switches and hardly anything off the DAC switches. A
  capacitor on m in a scratch copy of the extracted netlist read 1.960 V with 10 fF and 1.944 V
  with 20 fF. Fix: MCM, an nfet of 16 um whose gate is m and whose source, drain and body are vss
  (about 25 fF while m is high). The drawn switch is 1.97 um wider; the column moved out by as
  much, and every switch is now drawn as wide as the widest, so that the b ports line up with
  the channel.
- **Open: ss, 1.9 V, -20 C.** The refp DAC switches' MNX reads 1.968 V gate-drain there for
  0.16 ns: x dips below vss while pa (the stage's ps) is at 1.9 V. It stays in signoff/pending
  with the crossing.

## Design reasoning behind the sources

The reasoning below explains sizes, structures and bench choices whose source files keep only a
label or a one-line reason. Each passage is given under the file it concerns, as it was written
when that part was designed.

### ip/clkgen.spice

Header (structure of phase 1):

> Structure, phase 1 (phase 2 is the mirror image on the inverted clock):
>   n1  = NAND3(ck, p2b, not p2)       active low; waits for p2 AND p2b at their loads, so the
>                                      gap is measured at the driven nets, not inside the cell
>   n1d = n1 through a delay cell      sets the early-phase lead (p1e falls before p1)
>   a1  = NAND2(n1, n1d)               p1 internal: rises with n1's fall, falls after n1d's rise
>   e1  = NAND2(n1, vdd)               p1e internal: a NAND like a1, so p1e and p1 rise together
>   every output = DRV(x): three hand-drawn inverters (three inversions, taper 4),
>   the true output fed through one clkinv_4 more than its complement.

Above clkgen_drv (why the drivers are hand-drawn):

> Three-inversion phase driver into 1 pF, taper about 4 a stage, hand-drawn rather than kit
> clkinv cells: the same widths as clkinv_4 -> clkinv_16 -> 4 x clkinv_16 (n 1.68, 8.4, 33.6 um),
> each stage one device a polarity. A clkinv_16 is 40 single-finger devices, and the eight kit
> drivers made 1,700 of the converter's 4,000 devices and most of its simulation time. Each device
> is one finger in the schematic: several multi-finger forms (fingers of 0.42, 0.84 or 1.0 um, nf > 1)
> stop ngspice on the kit's BSIM4 parameter check at some corners.
> pfet_01v8 (not the kit cells' hvt) at 2.4 times the n width for equal edges.

Above clkgen_lbuf:

> Latch-clock buffer into 0.2 pF: two hand-drawn inverters with the drive of a clkbuf_16 (n 6.7 um
> at the output) in 4 devices instead of its 40.

Latch clocks:

> taken from the driven p2/p1 nets, so the delay counts from the phase edge the stages see;
> clkdlybuf4s50 (about 0.4 ns at tt) and a hand-drawn buffer for a sharp edge into 0.2 pF

### ip/cmp.spice

Header (operation of the threshold network, sign, output logic, power, unit sizing):

> Threshold network, per side (p side shown; the n side is its mirror with inn, thn):
>   C1 = one 25 fF MIM unit, C2 = three 25 fF units, each unit its own instance (own mismatch draw).
>   Top plates tp (p side) / tn (n side) drive the StrongARM input pair. Bottom plates b1p (C1) and
>   b2p (C2).
>   ps (sampling): b1p and b2p follow inp; tp sits at vcmi through the pse switch, which opens first
>     (pse falls >= 0.3 ns before ps), so the held charge is set by the top-plate switch alone
>     (bottom-plate sampling).
>   pa (amplification phase of the stage): b1p moves to thp, b2p to vcmi. With the top plates
>     floating, charge conservation gives
>       v(tp) - v(tn) = [C1 (v(thp) - v(thn)) - (C1 + C2) (v(inp) - v(inn))] / (C1 + C2 + Cpar)
>     which crosses zero at v(inp) - v(inn) = (v(thp) - v(thn)) * C1/(C1 + C2) = Vref/4 = 125 mV
>     for thp = refp, thn = refn. Cpar (input-pair gates, switch junctions) only scales the
>     difference, it does not move the trip point.
>   lat rises about 0.5 ns after pa (l1/l2 of the clock generator), once the redistribution has
>     settled; the StrongARM resets while lat is low.
>   Sign: tp above tn means the input is BELOW the trip point; the input device on tp then pulls
>     o1 low, which sets qb through r. The device on tn pulls o2 low when the input is ABOVE the
>     trip point, which sets q through s. So q = 1 means v(inp) - v(inn) > trip point.
>   o1 and o2 each drive one kit inverter (r = not o1, s = not o2), so both see the same load in
>     either held state. done = OR(r, s): high once one StrongARM output has fallen (resolved),
>     low in reset. An SR latch of two kit nor2 (s sets q, r sets qb) holds q/qb from one decision
>     to the next (a full period).
>
> Power: 2.2 uW at tt, 25 MHz (cmp_delay's power_uw: the comparator's supply pin, mean over four
> decisions); the switch gates and lat are charged by the clock drivers, counted there.
>
> MIM units: W = L = 3.39 um drawn; the model adds 0.15 um to each side, 3.54 x 3.54 um = 12.5 um2
> at 2 fF/um2 = 25 fF. Unit mismatch sigma 0.47%/sqrt(12.5) = 0.13%, far below the 5 mV
> capacitor-ratio budget.

(The header also cited "architecture, Blocks: Comparator; Timing" and design-review items R1, R3,
R8 and R10; those pointers are dropped, not moved.)

Sampling switches:

> 4/4 um: at ss_cold, 1.7 V, a transmission gate is worst with the channel near 1.0 V, where both
> devices are close to threshold (about 80 kohm for 1/1 um, 20 kohm for 4/4 um); 20 kohm into
> 75 fF is 1.5 ns, so a 0.5 V step from the previous threshold phase settles to microvolts in
> the 19 ns phase and the bottom plates follow the previous OTA's settling output closely

Top-plate switches:

> 4/4 um: about 9 kohm at 0.9 V at ss_cold into 100 fF, 1 ns; the previous decision's kickback
> (up to 0.1 V between the top plates) must fall below 0.1 mV within the 18.5 ns of pse
> (7 time constants). 0.42/0.42 um left 30 mV after a period at ss_cold (a 90 kohm switch).

Threshold switches:

> The redistribution must settle in the 0.5 ns between pa and lat. Each bottom plate sees its
> unit(s) in series with the rest of the top plate, about 20 fF; a time constant of 0.1 ns or
> less needs 5 kohm or less at ss_cold.
> C1 2/12 um: thp/thn is 0.65 V on one side (the n-device conducts) and 1.15 V on the other
> (only the p-device does); 2/12 gives both sides about the same resistance (about 1.2 and 1.5
> kohm at ss_cold, scaled from a 1/1 um gate's 2.3 and 18.5 kohm), so the latch's common-mode
> kickback onto the floating top plates divides alike on both sides and does not turn into a
> differential error (2/6 um left -2.3 mV at tt, -6 mV at ss_cold; 2/12 um: -0.5, -0.3 mV)
> C2 8/8 um: to vcmi at 0.9 V, the gate's worst region (37 kohm for 1/1 um at ss_cold): 4.6 kohm.
> Clock load of the four threshold gates: 20 um of n-gate on pa, 40 um of p-gate on pab

StrongARM latch:

> tail: nfet_01v8 4.2/0.15, gate at lat (full vdd): sets the integration current; the decision at
> 2 mV overdrive takes 0.58 ns at ss_hot and 0.68 ns at ss_cold (cmp_delay, row limit 3 ns). The
> latch nodes carry only a few fF, so the speed depends weakly on the tail: 0.42 um still gives
> about 1 ns (a trial with W = 0.42 um: 0.99 ns at ss_hot, 1.00 ns at ss_cold)

> input pair: nfet_01v8_lvt 4/0.3 at 0.9 V common mode; area 1.2 um2 keeps the pair's Vt mismatch
> (5.5 mV um per device) near 7 mV sigma for the pair, inside the 30 mV (3 sigma) pair-and-latch
> budget; the whole threshold error measured 9.65 mV sigma over 30 samples at tt (cmp_offset)

> cross-coupled nMOS 1/0.15: regeneration; mismatch divided by the pair's integration gain
> reset pMOS 0.5/0.15: precharge o1, o2, x1, x2 to vdd within the ~20 ns reset phase; small to
> add little capacitance to the regenerating nodes

Output logic:

> o1 and o2 see one inverter input each and nothing else: equal loads whatever the held state,
> so the SR latch's state cannot unbalance the StrongARM (a state-dependent load is an offset
> that flips with q, i.e. hysteresis)

### ip/mdac.spice

Header:

> Per side Cs = Cf = 300 fF, four 75 fF units each. The units' top plates are the summing nodes.
> Sampling (ps): the bottom plates follow the input and the summing nodes sit at vcmi through the
> pse switches, which open first. Amplification (pa): Cf flips to the output and Cs goes to the
> DAC level, so v(outp) - v(outn) = 2 vin - D Vref. Cf returns outp to sump, so sump drives the
> OTA's inverting input. Switches whose channel follows the signal or sits at refp are
> bootstrapped; a bootstrapped switch recharges in the phase in which it is off.

Bootstrapped switch (mdac_bsw), operation and device voltages:

> a--b closed while ps is high (a = the input, b = a bottom plate). Its ports
> are named for the sampling switches; the feedback and DAC switches connect their own on-phase to
> ps/psb and their off phase (the stage's sampling phase ps) to pa.
> One nfet_01v8_lvt (MS) whose gate g is driven to v(a) + about 0.9 vdd while ps is high, so its
> on-resistance hardly depends on the input level. The boost capacitor CB (top t, bottom x) is
> charged to vdd from the supply while the stage amplifies (pa: x to vss, t to vdd through MPT);
> on ps it is placed between the input and the gate, so the input only lifts its bottom plate.
> x goes to vss only while pa, so that it is never grounded while MNA still connects it to the
> input (ps and pa never overlap).
> Node m follows ps: MNK and MPK hold it at vdd while ps is high, MNG3 at vss otherwise. It gates
> the inverter MPP/MNP1 that drives MPG's gate p, and it is the foot of the stack MNG1, MNG2, MNG3
> that pulls g down.
> Turn-on (ps rises): m rises first and lifts g through MNG2 and MNG1 to about vdd - Vt, which
> turns MNA on and MPT off. Only then does MNP1 pull p to x, so MPG connects t to g while MNA
> already holds x at the input. MNP2 then holds p at x.
> Turn-off (ps falls): MNG3 pulls m to vss. MNG1's gate is t, which MPG keeps at or above g, so
> n falls with g and the drop from g to vss is shared by MNG1 and MNG2 (at most about 1.2 V each).
> MPP pulls p to vdd once m is low, and t returns to vdd through MPT. MS is off about 0.2 ns after
> ps starts to fall, inside the gap before pa.
> Device voltages (bench bsw_stress on the drawn stage, edges included): the worst is MNG3's
> drain-source voltage, m lifted over vdd by the boost of g and x: 1.85 V at tt, 1.94 V at
> ff_cold (1.9 V). At ss, 1.9 V, -20 C the refp DAC switches' MNX sees 1.97 V gate-drain, as
> the DAC selects overshoot the rails.
> Gate to substrate reaches vin + V on MS, MNA, MNP2 and t on MNG1 (about 3.06 V at 1.9 V), and
> the drain junctions on g, t and n are reverse-biased to the same level.
> pfet bodies: MPP and MPK at vdd; MPT and MPG at t, in their own n-well (t is their source
> whenever it is above vdd). nfet bodies at vss.

MS width:

> MS wms um, L min. Sampling switches: 16 um, 55 ohm at tt and 78 ohm at ss_hot, 1.7 V (the worst
> corner), flat within 5% over 0.65..1.15 V (bench ron); the same width as the gate it replaces, so
> about the same charge injection, which bottom-plate sampling makes signal-independent anyway.
> Feedback and refp DAC switches: 4 um (about 220 ohm, 66 ps with 300 fF): a 16 um switch there
> dumped enough charge on the outputs each period to move the OTA's switched common-mode level
> 10 to 15 mV away from its .op (ota_pm's operating-point check, tt and ff_cold).

Boost capacitor and devices:

> 4 x 75 fF, separate units: large against what g carries, so V is about 0.9 vdd

> Gated by m, not ps, so that p falls only after the head start: when p followed ps, MPG
> connected t to g before MNA conducted and x dipped 0.1 V below vss. Weak pull-up, strong
> pull-down.

> MNG1 is gated by t, not vdd: with a vdd gate its source stayed below vdd - Vt, so it held
> vin + V - vdd + Vt while g was boosted and took vdd + 0.36 V on the turn-off edge (ss_cold)

> 10 um also slows the DAC select's edge, so its inverter kicks the complement less past the rails

> MPK holds m at vdd, so n and m take no charge from g while ps is high (without it V fell by
> 0.1 V); 4 um, the widest the drawn cell holds, takes the boost's kick into m 11 mV lower

> gate capacitance on m, about 25 fF while m is high: the boost of g and x couples into m through
> the wiring and MNP1's channel; without it the drawn switch lifted m 66 to 76 mV over vdd at
> ff_cold, and MNG3's drain-source voltage reached 1.98 V

MDAC switches:

> 41 to 78 ohm over the corners, flat within 5% over the swing; a 16/16 um gate read 5.5 kohm at ss_cold

> The input's C dv/dt flows through these switches, so they are part of the sampling network's
> time constant. Their injection is signal-independent: the nodes sit at vcmi whatever the input.
> 8/8 um to vcmi: the top plates return from up to 200 mV away within the phase at ss_cold

> differential short 48/48 um: at ss_cold a 16/16 um gate read about 1 kohm at vcmi and the held
> sample lagged the input 0.52 ns (0.31 ns at tt); 48/48 um gives 0.40 ns there

> bootstrapped (on pa, recharged on ps), 4 um: about 220 ohm in series with Cf at every corner, a
> zero far above the loop's crossover; a 6/6 um gate here was kilohms at ss_cold

> the selects are gated by pa and both comparators' done in the stage
> to refn (0.65 V) and vcmi (0.9 V): 4/4 um gates, about 300 ohm into 300 fF at tt, 90 ps, small
> against the OTA's 1.5 ns loop time constant; to refp (1.15 V): bootstrapped (on sp or sn, recharged
> on ps), since there only the pfet of a plain gate conducts, and weakly at ss_cold

### ip/ota.spice

> Cr across output and vctrl during cmc, the early amplification phase: Cr leaves the outputs
> before the stage's switches open and kick their common mode, so the refresh balances the common
> mode the stage holds. On cmrb the kick was carried into Cr and the outputs settled 80 mV high.

### benches/clkgen.sp

Header (its facts now stand as section labels):

> The clock generator with its real loads: 1.0 pF on each of the eight phase nets (seven stages
> of transmission-gate gates and wiring), 0.2 pF on l1 and l2 (eight comparators), 0.05 pF on
> dclk. clk from a 50 ohm source with 200 ps edges, 25 MHz. Supply {vdd} of the corner.
> Times are read in the second period; all figures in ns (power in mW).

### benches/cmp_delay.sp

Header (drive, steps and the pulse-source choice):

> One comparator at +Vref/4 (thp = refp, thn = refn), odd-stage phases (sample on ps = p1,
> threshold on pa = p2, latch on lat = l1 = p2 delayed 0.5 ns), T = 40 ns.
> Drive: the previous OTA's closed-loop output stands as 0.9 V +/- vd/2 behind 1 kohm per side;
> references 1.15/0.65 V through 10 ohm; vcmi 0.9 V through 2 kohm with 2 pF of decoupling (the
> bias block's replica output); clock phases from pulse sources, 200 ps edges, through 50 ohm.
> Load: q, qb and done drive the kit-cell inputs they meet in the stage encoder.
>
> 1. Trip point: bisection in 12 steps of vd over 55..195 mV (125 +/- 70 mV); each step is one
>    decision from a defined SR state (q = 0), read 5 ns after lat.
> 2. One 4-period run: period 1 decides trip - 100 mV (q = 0), period 2 trip + 2 mV (q must rise),
>    period 3 trip + 100 mV (q = 1), period 4 trip - 2 mV (q must fall).
>    t_up = lat 50% to q 50% rising in period 2, t_dn the same falling in period 4.
>    A polarity's time is printed only if q held the opposite state just before the edge and
>    crossed after lat and while lat is high (else no figure).
>    t_decide_ns = the worse polarity, printed only if both polarities gave a time and the trip
>    point lies inside the search window (not stuck at an edge).
> Clock phases come from pulse sources timed as the clock generator's odd-stage outputs: with an
> ip/clkgen.spice instance in their place (and its rated loads) one run takes about 6.5 min
> against 10 s, and that variant gave the same decision times within 0.03 ns (0.587 ns at ss_hot,
> 0.650 ns at ss_cold, 0.440 ns at tt, 0.342 ns at ff_cold, schematic).
> Also printed: trip_mv (the trip point found), t_up_ns, t_dn_ns, power_uw (comparator supply, mean
> over the 4 periods).

(The title line also cited "architecture, Benches; design review R10"; dropped.)

### benches/cmp_offset.sp

Header:

> One comparator at +Vref/4 (thp = refp, thn = refn), odd-stage phases (sample on ps = p1,
> threshold on pa = p2, latch on lat = l1 = p2 delayed 0.5 ns), T = 40 ns; the same drive, clocks
> and loads as cmp_delay.
> Trip point: bisection in 12 steps of the differential input vd over 55..195 mV (125 +/- 70 mV,
> 0.03 mV resolution); each step is one sampling phase and one decision from a defined SR state
> (q = 0), read 5 ns after lat. A trip point outside the window ends at its edge (|error| = 70 mV,
> beyond the row's 60 mV).
> Prints thr_err_mv = trip_mv - 125 (signed, mV) and trip_mv.
> signoff runs it with 30 seeded mismatch samples at tt; each sample keeps its draw across the
> alterparam/reset steps of the search.

(The title line also cited "architecture, Benches; design review R1, R3"; dropped.)

### benches/ron.sp

Header:

> One mdac_bsw (ip/mdac.spice) clocked as in the converter: ps high for 19 ns of each 40 ns period,
> then a 0.5 ns gap, pa high for 19 ns (psb the complement of ps), each from a 50 ohm source with
> 200 ps edges. A dc sweep cannot boost a capacitor, so this is a transient: the channel level
> (node a) steps from 0.40 to 1.40 V in 0.05 V steps, one level a period after one period of
> warm-up, each step made while the switch is open; b is held 10 mV above a. The on-resistance is
> 10 mV over the current through the switch averaged over the last 4 ns of each ps phase (the gate
> is boosted within about 1 ns of ps rising). Prints the resistance at the 0.9 V common mode and
> the largest over one side's swing, 0.65 to 1.15 V.

(The title line also cited "design review R8"; dropped.)

### benches/stage_r2.sp

Header:

> Design review R2: the DAC selects are decoded from the code, sp = hi.lo, sn = /hi./lo,
> sz = hi xor lo, each enabled by pa and both comparators' done. Here stage 1's SR-latch outputs
> are overpowered by bench sources through 50 ohm into hi = 1, lo = 0 (a bench stimulus, not part
> of the IP), with the input at +0.3 V, where the comparators alone would give code 10. The stage
> must then act as for code 01: the residue is 2 vin (not 2 vin - Vref), and refp is never shorted
> to refn (a short through 10 ohm pins and two DAC gates would draw about 0.8 mA all phase long:
> some 15 pC a phase, against about 0.2 pC of normal DAC charge). The selects must also never rise
> before both comparators are done.
> No row binds these figures; the design review table quotes them.

(The figure list that followed stays in the file.)

### benches/startup.sp

Header:

> The bias block loaded as in the converter: each ib output sinks from a diode-connected pfet
> to the supply (the OTA's ib pin), through a bench ammeter. The supply ramps from 0 to {vdd}
> in 100 us and holds to 130 us.
> Figures: settle_us = time after the supply settles (100 us) until the ib1 current stays within
> 2% of its final value, printed only if that final current lies within 5% of the same corner's
> operating-point current (an .op with nodesets at the working point, run first) AND the start-up
> branch (the injector's drain current) carries under 1% of it at the end. Also ib_ua and
> vcmi_v at the end of the transient, and bias_pw_mw, the block's own supply power there (the ib
> currents come from the loads' supply and count as the OTAs' power).

(The title line also cited "design review R9"; dropped. The figure definitions stay in the file
in shorter form.)

### benches/ota_pm.sp and benches/ota_pm7.sp

Header of ota_pm.sp (its definitions now stand as one- to three-line notes at the control
block's sections):

> One stage in amplification (code 0) drives the next stage sampling its output: that stage's
> MDAC, comparators and idle OTA, the link's wire estimate and the summing-node estimates. The
> loop is broken at the OTA outputs by Tian's method (a series voltage source and a shunt current
> source a side, two .ac runs):
>   Tv = (1 - v1)/v1, Ti = i2/(1 - i2), T = (Tv Ti - 1)/(Tv + Ti + 2)
> pm_deg is 180 + phase(T) where |T| = 1. a0_db is the OTA's own gain in place at 1 kHz, and
> a0_min_db the same with the outputs held 0.25 V a side off 0.9 V, the worse sign. The common-mode
> loop closes inside the OTA, so cm_pm_deg comes from the outputs' common-mode impedance with the
> control node free (Zc) and held at ac ground by 1 uF (Zo): T_cm = Zo/Zc - 1.
> The summing nodes and the control node touch only capacitors and open switches, so 10 Mohm
> bench-only paths give .op its state (across each Cf, and from vctrl to
> v(vbn) + output CM - (refp + refn)/2). A 12-period transient of the same network must end within
> 10 mV of that .op at the end of amplification (op_err_mv), or pm_deg is not printed.

Boost stand-in (both files):

> A .op cannot charge a boost capacitor, so a bootstrapped switch would sit at its unboosted gate
> level (about vdd - 2 Vt) and read kilohms in the .ac runs. Each closed one gets its gate held at
> its input plus 0.9 vdd (its measured gate drive) through 1 ohm for the .op and .ac runs; before
> the check's transient the 1 ohm is altered to 1e15 ohm, so that the transient runs the real boost.
> Each gate is reached by its schematic name (x.g) and its extracted one (x_g); the other name is
> a node of its own that nothing else touches.

### benches/bsw_stress.sp

> Each sampling phase tracks 0.5 V and then 0.6 V differential (0.65/1.15 V, then 0.6/1.2 V a
> side), so the input reaches both ends of its swing and the over-range, and each period
> amplifies the over-range: -0.6 V in the first two periods (the first is not kept), +0.6 V in
> the third.

> Bench only, closed in the operating point alone: the OTA's common-mode control node is tied to
> the level its switched-capacitor loop settles to (vbn plus the outputs' offset from the
> references' mean), so the outputs start at their common mode instead of taking ten periods.

> The edges are tens of picoseconds long: 10 ps steps throughout. The first period, which starts
> the switches from the operating point and brings every boost capacitor to its working charge,
> is run but not kept, so the figures cover the second and third periods and the edges after them.

### benches/residue.sp

> Pulse sources timed as the clock generator's outputs (0.5 ns early-phase lead, 0.4 ns gap,
> latch clocks 0.5 ns after their phase, at typical), 200 ps edges through 50 ohm. A clkgen
> instance here doubles the run time and moved err_mv by 0.02 mV at tt.

### benches/deck.py

Module docstring:

> Compose a runnable ngspice deck for a command bench (conv, and the model's characterization).
>
> signoff hands a command bench two files: $SIGNOFF_HEADER (models, temperature, seed, vdd) and
> $SIGNOFF_NETLIST (the listed cells: schematic, or extracted once drawn). A plain deck of the project
> includes every block it uses with `.include $ROOT/ip/NAME.spice`; here an include is dropped when
> signoff's netlist defines the subcircuit NAME (an extracted cell is flat, so the file's other
> subcircuits are not needed), the others are inlined, and the kit's standard cells that the inlined
> levels use but the cell netlist lacks are added from the kit.
>
> By hand (no signoff), `hand_header(corner)` stands in for $SIGNOFF_HEADER with the same kit files
> that signoff loads (libs.tech/combined/continuous and the corner's files), no mismatch.

### benches/logic.py

Module docstring (the figure definitions stay as a comment over the prints):

> Logic bench (command bench): the self-checking Icarus bench of the correction logic.
>
> Compiles rtl/bilby_correct.sv with benches/logic_tb.sv, runs it at 25 MS/s (40 ns) and at the
> stretch rate's 40 MS/s (25 ns; design review R11), and prints the sums:
>     failures = N         mismatches against the bench's reference, plus one for a run that
>                          did not report
>     reset_unknowns = N   output bits unknown during or after reset
> Exits non-zero when a tool is missing, a run fails, or a line is not found.

### benches/logic_tb.sv

File header:

> Stimulus follows the converter's timing: sample n starts at n*T (rising
> dclk, start of p1); stage k (1..7) and the final comparator (k = 8) decide sample n at
> (2n + k) * T/2 + TDEC, i.e. early in the half period after their own, and hold the code for a
> whole period. The reference is the formula d = sum (D_k+1) 2^(7-k) + c8, expected
> LATENCY periods after the sample starts; it is read half a period later.
>
> Cases: directed codes (all low, all high, every carry chain), then random legal codes, then a few
> words carrying the illegal code 11 (the sum must saturate at 255, never wrap).
> Reset test: rst_n low from time 0 with unknown codes on c; every output bit must be known during
> reset and on every cycle after it. Prints `failures = N` and `reset_unknowns = N`.
> Plusargs: +period_ns=40 (25 MS/s) or 25 (40 MS/s); +tdec_ns=3 (decision delay after a phase edge).

(It also cited "architecture, Timing" and "the specification's formula"; dropped.)

### rtl/bilby_correct.sv

File header:

> c[2k-1:2k-2] is stage k's code (k = 1..7) in {00, 01, 10}, read as D_k + 1 in {0, 1, 2};
> c[14] is the final comparator's bit. For one input sample,
>     d = sum_k (D_k + 1) * 2^(7-k) + c8        (0 .. 255)
>
> Timing: odd stages decide early in p2, even stages and the final bit early
> in p1. dclk follows the converter clock (rising at the start of p1), so odd stages' codes are
> captured on its rising edge and even stages' on its falling edge, each about half a period away
> from any code change. Counted in rising edges of dclk after the period whose p1 sampled the
> input: stage 1's code is captured at edge 1, stage 2's on the falling edge before edge 2, ...,
> the final bit on the falling edge before edge 5. Delay lines line all eight up at edge 5 and the
> sum is registered at edge 6: the latency is LATENCY = 6 periods, fixed.
>
> A code of 11 never leaves a stage (its encoder cannot form it); should one arrive, the sum is
> held at 255 rather than wrapping. Reset is asynchronous, active low, and clears every register.

(It also cited "architecture, Blocks: Correction logic" and "architecture, Timing"; dropped.)

Above the sum:

> the bench checks this edge by edge against a reference model of the pipeline's timing.

### rtl/bilby_cosim.sv

> the correction logic as ngspice's d_cosim sees it (one input vector, one output
> vector; kit notes). in = {rst_n, clk, c[14:0]}, out = d[7:0].

(The port mapping stands in the code; the pointer to the kit notes is dropped.)

### flow/run.py

Module docstring (the figure notes stay as comments in the code):

> flow (command bench): the correction logic through the stock OpenROAD flow, sky130hd.
>
> Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` (slow and fast Liberty corners,
> 5% derate in flow/constraint.sdc) in $SIGNOFF_DIR/orfs, then prints from the flow's own reports:
>     violations       detailed-routing DRC errors plus antenna-violating nets after routing
>     setup_slack_ns   worst setup slack over the slow and fast corners
>     hold_slack_ns    worst hold slack over the slow and fast corners
>     power_mw         total power at the typical Liberty corner, 25 MHz, routed parasitics, from
>                      OpenSTA with its default input activity (flow/power_tt.tcl; an estimate)
> Exits non-zero when the flow fails or a figure is missing.

### flow/constraint.sdc

> bilby-range correction logic: 25 MHz (40 ns), 5% derate early and late. Inputs are the
> stages' codes, each stable for about half a period around the edge that captures it: a 10 ns
> budget either side.

(It cited "specification, Acceptance check" and "architecture, Timing"; dropped.)

### measure/spectrum.py

Module docstring (the definition now stands as a comment in sndr_db):

> Spectrum of a coherent record: SNDR, SFDR and ENOB (for the model's sndr rows).
>
> The record holds an integer number of input cycles M in N samples (coherent sampling, M and N
> coprime), so no window is used: the tone is bin M, DC is bin 0, and every other bin up to N/2 is
> noise and distortion.
>
>     SNDR = 10 log10(P_signal / P_rest)

### measure/codes.py

Docstrings shortened to one line:

> The conv bench's figures from one record.
>
> first: index of the first counted sample (start-up periods before it); count: samples counted.
> Returns a dict of figures and per-sample arrays.

> Lag of the held sample behind the input at the sampling instants, in seconds.
>
> The ideal instant of the rows is never moved. This is a diagnostic: the shift d that makes
> the codes' mid-points agree best (least squares, in LSB) with the input at t_s - d. A positive
> figure means the converter holds the input of that much earlier.

### tests/test_residue.py

> The residue is read where p2e's fall crosses 90% of vdd, not at 50%: a kick on o1p that
> starts after the 90% point and before the 50% point must not be seen.

### layout/*.py docstrings

Multi-line function docstrings were cut to one line; where a rule or a reason mattered it stays
as a one- or two-line comment under the docstring. The full texts as they stood:

layout/cmp.py, both_sides:

> Run draw on a scratch cell for the p side, then copy its shapes into cell
> as drawn and mirrored about x = 0; returns what draw returns.

layout/cmp.py, draw_capacitors:

> Active units (column 0 inner, row 0 low), tabs toward the middle band, and a
> dummy row above and below with one plate a side; returns both.

layout/cmp.py, route_capacitors:

> Bottom plates to their switches, top plates to the centre drops, dummies to vss.
> C1 is the inner low unit on the p side and the inner high one on the n side,
> so that a gradient moves the two thresholds in opposite directions.

layout/cmp.py, draw_pair:

> Input pair as a cross-quad: the lower row holds M1 left of the tail column
> and M2 right of it, the upper row the reverse. Every head points up, so the
> lower row's heads sit in the channel between the rows; returns both rows.

layout/cmp.py, draw_side:

> Devices and wiring of the p side of the latch (mirrored for the n side);
> returns the points that the crossings and the ports need.

layout/cmp.py, draw_kit_row:

> Inverters, SR latch and done gate in one flipped row over the n-ring, placed
> mirror-symmetric about x = 0 so that o1 and o2 meet alike inverters with alike
> neighbours; returns the port shapes, the tap cells' outlines and the o1 pin.

layout/cmp.py, draw_inputs:

> o1 into its inverter (and by the mirror o2 into the other): met1 jog under
> the ring, met2 over the ring and the kit rail, down onto the pin.

layout/cmp.py, draw_exits:

> in and th from their columns to the side edges on met2, below the frame;
> returns {port: pin shape}.

layout/mdac.py, draw_array:

> Units, dummies and plates; returns {net: [(x, y)]}, the bottom-plate
> tracks' ends at their buses.

layout/mdac.py, draw_bsw:

> Bootstrapped switch of switch width wms. nfets in a p-ring, each pfet
> well in its own n-ring above it, the boost capacitor over both. Every net
> has a met2 track in each region it reaches. A met1 jumper at the left joins
> the tracks of a net that leaves the nfets' region; a well's ring side comes
> down to its net's gate track.

layout/mdac.py, place:

> Instance of a block with its outline's lower left corner at (x, y);
> returns the transformation of its port points.

layout/mdac.py, draw_column:

> Bootstrapped switches of one side and their stubs; returns the span of
> each signal line beside the column.

layout/ota.py, tap_strip:

> Tap across a ring's inside, joined to its sides on li1 and met1. The tap
> stops 0.3 um short of the sides, because its cuts would otherwise fall within
> spacing of theirs.

layout/ota.py, draw_mirror_row:

> XM10P, XM9P, XM0, XM9N, XM10N as one diffusion of 4/1 units between
> shorted dummies; sources on the odd columns.

layout/ota.py, draw_switches:

> Eight transmission gates in one row, n-devices above and p-devices below;
> each column runs on met1 from one device to the other.

layout/plot.py, arrange:

> The cells side by side on one baseline; returns the layout, its top
> cell and each cell's name and box.

layout/prims.py, wire:

> Straight horizontal or vertical wire between two centre points, ends extended by
> half the width so that joined wires meet at square corners.

layout/prims.py, _pad:

> Metal over an array of cuts: 'around' on every side, 'along' at the ends of
> the given direction, grown further along it to meet the minimum area.

layout/prims.py, via_stack:

> Cuts and pads from metal 'bottom' up to metal 'top', centred at (x, y).
> columns x rows cuts on each level; the one-direction enclosures lie along
> 'direction' ("h" or "v"). Returns {metal: pad DBox}.

layout/prims.py, via_run:

> Cuts from 'lower' to the next metal up, filling the overlap region 'shape'
> with the enclosures kept inside it; the metals are the caller's.

layout/prims.py, Mos:

> A drawn MOSFET: diffusion, fingers, contacted source/drain columns and gates.
>
> columns[i] is the met1 strip over diffusion column i (0 .. nf), li1 when drawn
> with sd_metal=False; even columns are the source side, odd ones the drain side.
> gates holds the gate contact pads (met1, or li1 with gate_metal=False), one per
> bar or head, gate_li their li1 and gate_side their sides.

layout/prims.py, strap:

> Connect vertical met1 strips by via1 to one horizontal met2 wire centred at
> y. Returns (the wire, the strips as lengthened to reach it).

layout/prims.py, mosfet:

> Draw a MOSFET of nf fingers with shared diffusion; (x, y) is the lower left
> corner of the diffusion, fingers are vertical (current flows along x).
>
> w is the width of one finger. gate is "top", "bottom" or "both" for one poly bar
> joining every finger, or a list of "top"/"bottom" per finger for a contact head
> on each finger (heads on one side need a finger pitch of 0.58 um, so L >= 0.3,
> or alternate sides). gate_metal adds met1 over the gate contacts. implant draws
> nsdm/psdm (and lvtn), well the nwell of a pfet; turn them off where the caller
> draws one region over several devices. Returns a Mos.

layout/prims.py, close_gaps:

> Merge shapes of each layer in 'names' that lie closer than the layer's
> minimum spacing, as drawn devices placed side by side leave implant slivers.

layout/prims.py, Ring:

> A tap ring: 'outer' is its outer edge, 'inner' the free region inside,
> 'sides' the met1 strips (bottom, right, top, left).

layout/prims.py, tap:

> Straight tap strip (p+ in the substrate, or n+ with its nwell) with licons,
> li1 and optionally met1. Returns (met1 or li1 DBox, tap DBox).

layout/prims.py, guard_ring:

> Tap ring whose outer edge is the box (x0, y0, x1, y1): p+ to the substrate
> ("p", for nfets) or n+ in an nwell that covers the whole ring and its inside
> ("n", for pfets). The caller keeps devices 0.27 um (diffusion to tap) inside
> the ring, and for "n" nfets 0.34 um outside the nwell. Sides left out of
> metal_sides carry li1 only, so that met1 wires may cross them; ring.sides
> then holds their li1 strip.

layout/prims.py, mim:

> sky130_fd_pr__cap_mim_m3_1 of w x l um; (x, y) is the lower left corner of
> capm. The met3 bottom plate encloses capm by 0.14 um, plus the extra widths in
> 'plate' (left, bottom, right, top) where the caller lands via2 (keep via2 0.1
> um off capm). The met4 top plate covers capm and is joined to it by a via3
> array; top_plate gives its extent when it must differ. A different bottom
> plate must stay 1.2 um away, other met3 1.34 um from capm.

layout/prims.py, kit_pins:

> {pin: [DBox]} of a kit cell in its own coordinates: li1 pin shapes, and the
> met1 rails (VPWR, VGND).

layout/prims.py, place_kit_cell:

> Place a kit standard cell with its lower left corner (outline) at (x, y);
> flip mirrors it about its horizontal centre line (VPWR at the bottom), mirror
> about its vertical one. hd cells carry no taps: place tapvpwrvgnd_1 within
> 15 um of every diffusion.

layout/prims.py, strap:

> Join the met1 columns 'indices' by vias to a horizontal met2 strap centred
> at height y; the column strips are lengthened to reach it. Returns the strap.

layout/stage.py, draw_outputs:

> Outputs off their risers on met4, down both sides and in on the MDAC's
> feedback-switch stubs.

layout/stage.py, left_stubs:

> {left end x: [y]} of the met2 stubs that end on the MDAC's left rails and
> signal lines.

layout/stage.py, draw_mdac_left:

> Rails, refp, inp and inn of the MDAC; returns the end of the stub that
> joins outp to its feedback switch.

layout/stage.py, draw_mdac_top:

> pse, pseb and vcmi from the outermost of their stubs on the upper gate
> row's p side, up into the gap under the OTA and left to their spines.

layout/stage.py, draw_axis_rails:

> psb, pab, pseb and vcmi up the axis to met4 runs over to their spines.
> The stacks' pads are 0.4 x 0.6 um, so that they keep within 0.56 um of the
> axis and still meet the met3 and met4 minimum areas.

layout/stage.py, draw_lat:

> lat from the p side's lat line to the axis, down on met3 to a line under
> both comparators; returns the line.

layout/stage.py, draw_sides:

> Supplies and the lower clock rails: from XCMPH's outer side to the
> spines, and across the middle from XCMPH to XCMPL.

layout/stage.py, drop:

> via2 from the track down to met2 at x. Drops of one net closer than
> their pads allow are bridged on met2.

### layout/*.py floorplan notes

layout/cmp.py, after the imports:

> The p side (tp, b1p, b2p, inp, thp) lies at x < 0 and the n side mirrors it.
> Switch n-devices sit in a p-ring, p-devices in an n-ring above it, and each
> switch's n and p columns share met1 lines through the band between the rings.
> The capacitor array (met3/met4) lies over the devices; the latch takes the centre.
> The latch is drawn once for the p side and copied mirrored, so that every net
> of one side (x1, o1, tp) sees what its twin sees; only the places where a net
> must cross the axis are drawn apart.

layout/mdac.py, capacitor array:

> Sixteen 75 fF units, 4 x 4, inside a ring of dummies tied to vss. Row 0 is the
> top row. Every type has its centroid at the centre, and Cs and Cf of one side
> occupy the same rows and columns, so their ratio also holds under a quadratic
> gradient. Top plates: sump on the outer columns, joined over row 0; sumn on the
> two inner columns.

layout/mdac.py, gate tracks:

> Gate tracks, bottom to top. Lower gate lines rise to them and upper ones come
> down, so two lines of different nets that share an x keep a track between
> their ends: MNP2 (g) under MPP (m), MNP1 (m) under the vdd well's tie, MNG1
> (t) under MPK (psb), MNG3 (psb) under MNK (ps).

layout/mdac.py, floorplan:

> The p side lies at x < 0 and the n side is its mirror image. Beside the array
> each side has a column of bootstrapped switches, then their signal lines and
> the clock and supply rails, which turn under the lower gate row and run across.
> Both gate rows sit under the dummy ring. The upper row takes its supply and vcmi
> through the channel beside the array, so no clock rail comes near the summing
> nodes.

layout/stage.py, placement:

> The MDAC sits at the origin. The OTA is mirrored about x and placed above it,
> so that its inputs face the summing-node drops at the MDAC's top edge and its
> outputs and CMFB clocks lie at the far end. The comparators and the encoder
> row sit under the MDAC's bus. Shared nets run on met3 spines beside the MDAC
> and reach the blocks on met2 (met1 for the supplies); the OTA outputs come
> down both sides on met4.

layout/stage.py, comparator inputs:

> in and th leave both sides of each comparator on met2, rise on met4 where
> their met3 pads clear the capacitors, and drop onto met3 lines under the
> comparators; refp and refn reach the lines down their spines, inp and inn
> down met3 risers outside the spines. The line and the riser give the
> via3 pads their area, so the pads stay narrow.

