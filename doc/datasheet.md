# bilby-range datasheet

8-bit, 25 MS/s pipeline ADC IP on SKY130 (1.8 V devices, MIM capacitors, sky130_fd_sc_hd cells).
Status: the converter is simulated on the schematic at the four corners; the first stage's OTA,
MDAC and comparator are drawn, DRC and LVS clean, and their benches are judged on the extraction
(doc/extracted.md); the stage that joins them is not drawn yet. Every figure below names the run
that made it and whether it comes from the schematic, the extracted layout or the model. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off; this version is not
(signoff/pending lists what is unmet).

## Interface

| Pin | Level | Note |
|---|---|---|
| vinp, vinn | 0.9 V +/- 0.25 V each (+/-0.5 V differential full scale) | driven through 100 ohm a side; bottom-plate sampled by stage 1 on the fall of p1e |
| refp, refn | 1.15 V, 0.65 V (Vref = 0.5 V) | from a buffer, 10 ohm a pin |
| clk | 25 MHz, 0 / vdd | 50 ohm, 200 ps edges |
| vdd, vss | 1.7 to 1.9 V, 0 | one supply for every block; -20 to 85 C |
| d[7:0] | output word | one a clock, latency 6 periods, from rtl/bilby_correct.sv |

Transfer: code = clamp(floor((v / Vref + 1) * 128), 0, 255), v the differential input at the
sampling instant. Stage codes c[14:0] (c[2k-1:2k-2] stage k, c14 the final bit) are available for
test.

## Results

The specification's rows, with their figures and runs, are the table in README.md ("Results").
The block figures behind them come from run D (`.ci/run` on a clean clone, 2026-12-23) on the
schematic unless a row says extracted, or from the bench records of the same day (`make
records`, doc/records.md). Extracted figures of the drawn cells, corner by corner, are in
doc/extracted.md.

| Block | Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| whole converter | code error (LSB) | 1 | 1 | 1 | stopped by the time limit |
| whole converter | supply power (mW) | 7.77 | 6.01 | 6.51 | |
| OTA (ota_pm) | loop phase margin (deg) | 80.8 | 89.5 | 92.8 | 77.1 |
| OTA (ota_pm) | loop crossover (MHz) | 107 | 91 | 153 | 130 |
| OTA (ota_pm) | A0 mid swing / at +/-0.25 V a side (dB) | 72.2 / 71.1 | 70.5 / 66.9 | 72.2 / 70.8 | 73.0 / 72.4 |
| OTA (ota_pm) | common-mode loop phase margin (deg) | 92.0 | 93.0 | 92.9 | 91.7 |
| OTA (ota_pm) | operating-point check, op_err_mv (limit 10) | 3.7 | 2.3 | 2.3 | 5.7 |
| stage 7's OTA (ota_pm7) | loop phase margin (deg) | 78.9 | 86.8 | 85.2 | 75.2 |
| OTA, extracted (core_ota_pm) | loop phase margin (deg) | 82.9 | 89.9 | 94.2 | 80.1 |
| first stage (residue) | residue error, worst of 10 mismatch samples (mV) | 0.43 | 0.50 | 0.83 | 0.48 |
| first stage, extracted (core_residue) | residue error, no mismatch (mV) | 0.32 | 1.01 | 1.77 | 0.44 |
| comparator (cmp_delay) | decision at 2 mV overdrive (ns) | | 0.58 | 0.68 | |
| comparator, extracted (core_cmp_delay) | decision at 2 mV overdrive (ns) | | 1.02 | 1.42 | |
| comparator (cmp_offset) | threshold error, 30 samples at tt (mV) | mean -1.46, 3 sigma -30.4 / +27.5 | | | |
| bootstrapped switches (bsw_stress) | worst device voltage (V, limit 1.95) | 1.85 | 1.75 | 1.76 | 1.948 |
| input switch (ron, make records) | on-resistance at 0.9 V / worst over the swing (ohm) | 54 / 55 | 76 / 78 | 52 / 54 | 40 / 41 |
| bias (startup) | settling after the supply ramp (us) | 0 | 0 | 0 | 0 |
| clock generator (clkgen, make records) | non-overlap gap / early lead / latch delay (ns) | 0.56 / 0.56 / 0.61 | 0.74 / 0.75 / 0.81 | 0.71 / 0.79 / 0.84 | 0.42 / 0.43 / 0.48 |
| model (slow corners) | SNDR at 12.1 MHz, 25 MS/s / 40 MS/s (dB) | | 49.91 / 49.85 | 49.94 / 49.83 | |
| correction logic (flow) | setup / hold slack, slow and fast, 5% derate (ns); power at tt (mW) | +9.15 / +0.12; 0.154 | | | |

## Plots

Made by `python3 doc/plots.py build/signoff/adc/spec` from the session run's output (the
generator is committed; the PNGs are its output).

- doc/conv_codes.png: the whole converter's 100 codes against ideal and the model, tt.
- doc/residue.png: the first stage's residue over the 28-level staircase, tt, mismatch sample 1.
- doc/model_spectrum.png: the model's spectrum at 25 MS/s with slow-hot parameters.
- doc/layout_cells.png: the drawn OTA, MDAC and comparator (`python3 layout/plot.py`).

## Changes from the reference design

The reference is *DAT 095 Electronic System Design Project, Final Report*, Group A Company D,
Chalmers University of Technology, spring 2009 (figures typed in from the specification's
section "The reference design").

| Reference design | This design | Why |
|---|---|---|
| AMS 0.35 um, +/-1.65 V supplies [3.1] | SKY130, one 1.7 to 1.9 V supply, 0.9 V common mode | the product's process; every level is referred to one supply |
| OTA sized against a guessed 1 pF load; the converter fell to 10 MS/s once real loads were connected [4.1, 5.3] | OTA sized and benched with an instance of the next stage (both sampling arrays, both comparators' threshold capacitors, its own CMFB capacitors, wire estimates) as its load; stage 7 carries a dummy load equal to a full stage's input | the failure that cost the reference design its speed; see README, "The OTA's load" |
| Folded cascode, 400 uA, A0 82 dB [5] | folded cascode with an nfet_01v8_lvt input pair, 320 uA tail, A0 about 70 to 73 dB at the swing ends | sized to the residue budget at 8 bits, not to the reference's gain; lvt pair for headroom at 1.7 V |
| SC common-mode feedback with its own reference; closed-loop gain 1.999 [4.3, 5.3] | SC-CMFB whose refresh capacitors sample refp on one side and refn on the other | the output common mode is set by (refp + refn) / 2 without a separate common-mode generator |
| (no counterpart) | the CMFB's refresh capacitors leave the outputs on the early amplification phase, 0.5 ns before the stage's switches open | the switches' opening kicks the output common mode by about 200 mV; a refresh capacitor still connected then carried the kick into the loop, and the held common mode sat 80 mV high (doc/design-notes.md, Common mode of the stage output) |
| Feedback capacitors 600 fF [4.3] | Cs = Cf = 300 fF a side, four 75 fF MIM units each, separate instances | kT/C at 8 bits allows it (90 uV rms against a 3.9 mV LSB), and it halves the OTA's load; units let each capacitor take its own mismatch draw |
| Comparator: two-stage preamplifier, latch and RS latch, up to 12 ns [3.2, 4.2]; a slow comparator took the laid-out SNR from 48.9 to 33.5 dB [4.6] | StrongARM latch with an SR latch of kit cells, no preamplifier; decision at 2 mV overdrive in well under 1 ns at the slow corners | the decision is budgeted inside the amplification phase (3 ns of 19 ns); redundancy absorbs the offset |
| Threshold from a capacitor ratio C1/(C1+C2) with parasitics in the ratio; 3.4 fF capacitors in the last stage [3.2] | bottom-plate charge redistribution: C1:C2 = 1:3 matched 25 fF units, C1 moved to the reference on the amplification phase, the latch fired 0.5 ns later | parasitics only attenuate, they do not move the threshold (design review R1, R3); the final comparator is the same cell with its thresholds tied |
| CMOS transmission-gate switches [3.3] | transmission gates with nfet_01v8_lvt n-devices wherever the channel sits near a rail or at vcmi; clock-bootstrapped nfet_01v8_lvt switches for the four input sampling switches, the two flip-around feedback switches and the two DAC switches to refp of every MDAC. This is a change from the specification's transmission-gate switches | at 1.7 V and ss_cold both devices of a gate are near threshold where the channel follows the signal: a 16/16 um sampling gate read 1.0 kohm at 0.9 V and 5.5 kohm near 1.0 V (bench ron) against about 90 ohm in the tracking budget; the feedback switches carry Cf's current inside the OTA's loop at the output's level (0.65 to 1.15 V), where 6/6 um gates left 8.2 mV of residue error at ss_cold; at refp (1.15 V) only a weak pfet conducts in a plain gate. The bootstrapped switch reads 41 to 78 ohm over the corners, flat within 5% over the swing |
| DAC driven from the latch states | DAC selects decoded from the stage's code and enabled only when both comparators are done | a late decision never connects the previous sample's reference, and the impossible state (1, 0) never shorts refp to refn (design review R2) |
| D flip-flops clocked by the delayed phases; clock buffers tapered by 4 from x1 to x256 [4.5] | odd stages' codes captured on one edge of dclk and even stages' on the other, then aligned by delay lines; phase drivers of three inverters tapered by about 4 | each code is captured at least 15 ns from any change, and the latency is fixed at 6 periods |
| Average power 0.349 W [abstract] | 7.53 mW at tt, 25 MS/s (transistors, run A), plus 0.15 mW of logic (flow) | 1.8 V devices and an OTA sized to its real load |

## Known limits of this version

signoff/pending lists each with its reason. In words: the stage cell that joins the drawn OTA,
MDAC and comparators is not drawn, so the first stage's residue and the whole converter are still
simulated on the schematic; a converter run takes about 29 minutes a corner, twice its budget,
and a whole CI run is over 180 core-minutes; the bootstrapped switch's devices see more than
1.95 V on their edges at the slow, cold, high-supply crossing until its new discharge path is in;
the model's noise is kT/C only and its comparator thresholds are nominal; and a 10x slip of the
comparator's latch tail is not caught by any row.
