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
  capacitances kept) given to signoff as the cell's own extracted netlist.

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
