# OTA design notes (ip/ota.spice, benches/ota_pm.sp)

Design failures met while sizing the first cut, each with what failed, why it failed and how it
was fixed. Figures come from ngspice runs of the ota_pm network, either by hand (kit `.lib` at the
process corner) or through `signoff sim signoff/adc.toml ota_pm --corner X` where that is stated.

## 1. The R4 operating point failed when the DC paths were 1 Tohm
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

## 2. Multi-finger nMOS mirrors carried 7% more than their single-finger reference
- What: the output common mode sat 28 mV low at tt with vctrl 28 mV under vbn.
- Cause: nfet_01v8 W=15 nf=6 (2.5 um fingers) carries 63.6 uA where six 2.5/1 single fingers
  carry 59.5 uA at the same bias (+7%; nf=2 gave -0.8%). The tail and the bottom sources were
  multi-finger and the reference was a single finger.
- Fix: every nMOS mirror device (tail, bottom sources, bias sinks, reference) is now made of
  repeated single-finger 4/1 um units.

## 3. A plain pMOS diode on ib drops below 0.6 V at ss_cold
- What: pfet_01v8 |Vt| is 1.07 to 1.11 V at ss, -20 C. A diode at the current density of the
  pMOS sources needs about 1.2 V of Vsg, which leaves the ib pin at about 0.5 V at 1.7 V. The
  interface asks for at least 0.6 V.
- Fix: the ib diode is wide (40/0.5 um, 0.25 uA/um, near weak inversion). The ib pin now sits
  at 0.62 V at ss_cold and 0.85 V at ff_cold. The pMOS source bias vbp comes from a separate
  wide-swing diode fed by nMOS sinks at the sources' own density.

## 4. Gain at the swing ends was short at ss_hot
- What: the first sizing (pMOS sources 140/0.5 um at 280 uA, 120 uA cascode branch) gave
  a0_db = 65.4 and a0_min_db = 62.1 at ss_hot, against a goal of at least 66 (design review R6).
- Cause: the pMOS sources had only 0.28 V of drain voltage and L = 0.5 um (gm/gds about 31).
  The fold node resistance was therefore about 9 kohm. The pMOS cascode reached the edge of
  saturation at 1.15 V out (gm/gds about 39).
- Fix: the branch current is halved to 60 uA, so the cascode runs near weak inversion and its
  Vdsat is low. The sources are now 220/1 um, and vbpc gives them about 0.3 V. Result (signoff
  sim, ss_hot): a0_db = 70.5 and a0_min_db = 66.9.

## 5. Phase margin close to the limit at ss_cold
- What: with 90 um pMOS cascodes, pm_deg was 64.4 at ss_cold (by hand), with the loop crossover
  at 246 MHz against 130 to 140 MHz at the other corners.
- Cause: the feedback factor rises at high frequency. At ss_cold the switches' resistance
  isolates more of the load and of Cs, so |T| falls at only about 16 dB/decade between 10 and
  100 MHz. The crossover then lands where the fold-node pole (cascode gm against its own gate and
  the sources' drains) costs phase.
- Fix: the cascodes were narrowed to 60 um, taking their gate capacitance off the fold node.
  pm_deg is now 65.5 at ss_cold (signoff sim). More margin would come from a larger cascode
  current (80 uA gave 66.6 deg), but that costs gain at ss_hot.

## 6. Output common mode 30 mV low at ff_cold
- What: with 2 of 6 bottom units on the CMFB, the output common mode was 0.870 V at ff_cold.
- Cause: the reference unit had 0.17 V of drain voltage against 0.24 V on the tail. The tail was
  about 3% strong, and the small CMFB share needed a large control offset to correct it. In an
  SC CMFB that control offset becomes output common-mode error one for one.
- Fix: vbnc was raised (XNC 0.75/2 um), which puts the reference, the bottom sources and the
  tail near the same drain voltage. The split is now 3 fixed and 3 CMFB units. The output common
  mode is now 0.888 to 0.902 V at the four corners (.op, by hand).

## Open: slow tail in the amplification step at ss_hot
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
