# bilby-range datasheet

## 1. Description

bilby-range is an 8-bit, 25 MS/s pipeline analog-to-digital converter IP on SKY130 for the
receiver of a laser range-finder. It digitizes the amplified photodiode echo, 1.0 V peak-to-peak
differential around 0.9 V, and delivers one 8-bit word a clock after a fixed latency of 6 periods.
Seven identical 1.5-bit stages (flip-around MDAC, folded-cascode OTA with switched-capacitor
common-mode feedback, two dynamic comparators with capacitive thresholds) are followed by a final
one-bit comparator. A non-overlapping clock generator, a bias block and synthesisable
SystemVerilog for delay alignment and digital correction complete the converter. The analog
blocks are hand-written SPICE on the kit's 1.8 V devices and MIM capacitors. The first stage is
drawn as one cell (OTA, MDAC, two comparators and the encoder's kit cells), DRC and LVS clean.

The block diagram below shows the signal path and one stage's contents.

```
              refp refn (10 ohm a pin)                        clk (50 ohm, 200 ps edges)
                 |                                                  |
 vinp --100R--+  |   +---------+   +---------+       +---------+    |   +-----------------+
              +--+-->| stage 1 |-->| stage 2 |--...->| stage 7 |--> | --| final cmp (c14) |
 vinn --100R--+      | p1 / p2 |   | p2 / p1 |       | p1 / p2 |    |   +-----------------+
                     +----+----+   +----+----+       +----+----+    |
                          | c1 c0       | c3 c2           | c13 c12 |
   one stage:             v             v                 v         v
   +--------------------------------------------------+   +------------------+   +--------+
   | MDAC: Cs = Cf = 4 x 75 fF a side, flip-around,    |   | clkgen: p1 p2,   |   | bias:  |
   |   bootstrapped input, feedback and refp switches  |   | early p1e p2e,   |   | beta   |
   | OTA: folded cascode, SC-CMFB (refresh on ps,      |   | latch l1 l2,     |   | mult., |
   |   output side on the early amplification phase)  |   | dclk             |   | ib1..7 |
   | cmp +Vref/4, cmp -Vref/4: C1:C2 = 1:3, StrongARM  |   +------------------+   | vcmi   |
   | encoder: code 10/01/00, DAC selects gated by done |                          +--------+
   +--------------------------------------------------+   link: 150 fF a side and 20 fF a
                                                           code line between stages
   c[14:0] --> rtl/bilby_correct.sv (odd codes on dclk rise, even on fall; d = sum (D_k+1) 2^(7-k) + c8)
           --> d[7:0], latency 6 periods
```

Odd stages sample on p1 and amplify on p2, even stages the reverse; each stage's comparators decide at the start of its amplification phase and gate the
MDAC's reference selects only when both are done.

Every figure in this datasheet names the run that made it and whether it comes from the
schematic, the extracted layout or the model. Run H is `.ci/run` on a clean clone of commit
44beafe (2026-12-23, 8 cores). Only a `signoff run` whose last line is SIGNOFF PASS is signed
off, and this version is not: section 10 lists what is unmet.

## 2. Pins

The converter core (ip/adc_core.spice) and the correction logic (rtl/bilby_correct.sv) have the
following pins.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vinp, vinn | input | 0.9 V +/- 0.25 V each | differential input, 0.5 V full scale a side, driven through 100 ohm a side |
| refp, refn | input | 1.15 V, 0.65 V | references (Vref = 0.5 V), from a buffer of 10 ohm or less a pin |
| clk | input | 0 / vdd, 25 MHz | sampling clock, 200 ps edges |
| dclk | output | 0 / vdd | capture clock for the stage codes |
| c0 to c14 | output | 0 / vdd | stage codes, c[2k-1:2k-2] of stage k and c14 of the final comparator |
| d[7:0] | output | 0 / vdd | corrected word, one a clock, latency 6 periods |
| vdd, vss | supply | 1.7 to 1.9 V, 0 V | one supply for every block |

The transfer is code = clamp(floor((v / Vref + 1) * 128), 0, 255), where v is the differential
input at the sampling instant, the 50% fall of p1e.

## 3. Operating conditions

The specification's corners, at which every row is judged, are the following.

| Corner | Process | vdd (V) | Temperature (C) | Resistors, capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 | 27 | typical |
| ss_hot | slow | 1.7 | 85 | high |
| ss_cold | slow | 1.7 | -20 | high |
| ff_cold | fast | 1.9 | -20 | low |

The full ranges are 1.7 to 1.9 V and -20 to 85 C. `make crossings` runs each block's shortest
bench at four further crossings of them (doc/crossings.md).

## 4. Electrical characteristics

The table gives each figure at the four corners. Transistor figures are run H on the schematic
unless marked extracted; mismatch rows give the worst of their seeded samples.

| Figure | View | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|---|
| code error against ideal, 100-sample sine (LSB) | schematic | 1 | 1 | 1 | no value | 2 (tt 1) |
| held-sample lag, lag_ns (ns) | schematic | 0.24 | 0.38 | 0.35 | 0.16 | |
| supply power, 25 MS/s (mW) | schematic | 7.89 | 6.11 | 6.59 | 10.32 | 17 at tt |
| first-stage residue error, worst of 10 mismatch samples (mV) | schematic | 0.38 | 0.51 | 0.79 | 0.55 | 2 |
| first-stage residue error, no mismatch (mV) | extracted | 0.32 | 1.00 | 1.93 | 0.36 | 2 |
| OTA loop phase margin (deg) | schematic | 80.8 | 89.5 | 92.8 | 77.1 | 60 |
| OTA loop phase margin (deg) | extracted | 82.9 | 89.9 | 94.2 | 80.1 | 60 |
| OTA loop crossover (MHz) | schematic | 107 | 91 | 153 | 130 | |
| OTA gain, mid swing / at +/-0.25 V a side (dB) | schematic | 72.2 / 71.1 | 70.5 / 66.9 | 72.2 / 70.8 | 73.0 / 72.4 | |
| OTA common-mode loop phase margin (deg) | schematic | 92.0 | 93.0 | 92.9 | 91.7 | |
| OTA operating-point check, op_err_mv (mV) | schematic | 3.4 | 2.3 | 2.3 | 5.7 | 10 |
| stage 7's OTA loop phase margin (deg) | schematic | 78.9 | 86.8 | 85.2 | 75.2 | 60 |
| comparator decision at 2 mV overdrive (ns) | schematic | | 0.58 | 0.68 | | 3 |
| comparator decision at 2 mV overdrive (ns) | extracted | | 1.02 | 1.42 | | 3 |
| comparator threshold error, 3 sigma of 30 samples (mV) | schematic | -30.4 / +27.5 | | | | +/-60 |
| bootstrapped switches, worst device voltage (V) | schematic | 1.844 | 1.743 | 1.752 | 1.941 | 1.95 |
| bootstrapped switches, worst device voltage (V) | extracted, run G | 1.848 | 1.758 | 1.762 | 1.941 | 1.95 |
| bias current ib / vcmi (uA / V) | schematic | 10.2 / 0.906 | 8.1 / 0.880 | 9.2 / 0.904 | 12.9 / 0.928 | |
| bias settling after the supply ramp (us) | schematic | 0 | 0 | 0 | 0 | 5 |
| SNDR at 12.1 MHz, 25 / 40 MS/s (dB) | model | | 49.84 / 49.80 | 49.89 / 49.82 | | 46 / 45 |
| input-referred noise, stages 1 to 6 / stage 7 (uV rms) | model, from .noise | | 157 / 170 | 129 / 141 | | |
| comparator offset sigma, 24 instances / largest drawn offset (mV) | model bench | | 6.94 / 23.1 | 6.96 / 23.1 | | |

The model's SNDR falls short of the ideal 49.96 dB by what its parameters contribute: with each
contribution alone on ideal stages, noise gives 49.85 dB at ss_hot and 49.89 dB at ss_cold, gain
and settling 49.94 and 49.95 dB, and the drawn thresholds and the tracking leave the
quantization figure, because the stages' redundancy absorbs offsets of this size. The
converter's power at ff_cold was printed before that run's time-out.

The drawn first stage's own figures, judged on its extraction by signoff/core.toml in run H, and
the whole converter on the extraction (run G) are in doc/extracted.md.

## 5. Timing

The clock generator derives the phases below from clk. The figures are from bench clkgen (`make
records`, doc/records.md).

| Signal | Function | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| p1, p2 | sampling and amplification phases, non-overlapping gap (ns) | 0.56 | 0.74 | 0.71 | 0.42 |
| p1e, p2e | early phases, lead over p1 and p2 at their fall (ns) | 0.56 | 0.75 | 0.79 | 0.43 |
| l1, l2 | comparator latch clocks, delay after the amplification phase rises (ns) | 0.61 | 0.81 | 0.84 | 0.48 |

Each stage's codes are captured at least 15 ns from any change, odd stages' on one edge of dclk
and even stages' on the other, and aligned by delay lines, so the latency is exactly 6 periods
at 25 and 40 MS/s.

## 6. Power

The converter's supply power from run H is 7.89 mW at tt (6.11 at ss_hot, 6.59 at ss_cold and 10.32 at ff_cold). The table splits it
with figures from the blocks' own benches in the same run; the remainder is the seven OTAs, the
clock generator's drivers and the switches' gate charge.

| Block | Power at tt (mW) | Source |
|---|---|---|
| bias block | 0.18 | bench startup, run H |
| 15 comparators | about 0.03 | bench cmp_delay, 2.1 uW each at ss_hot, run H |
| seven OTAs, clock generator, switch drivers | 7.68 | the remainder of the converter's 7.89 mW |
| correction logic | 0.15 | the stock flow at tt, run H |
| **IP total** | **8.04** | |

## 7. Area of the drawn core

The first stage is drawn in klayout.db (layout/core.py). The areas are signoff's figures from
LVS in run H.

| Cell | Area (um2) | Wiring (fF) |
|---|---|---|
| ota | 3208.5 | 571.6 |
| mdac | 6044.0 | 1329.4 |
| cmp | 430.2 | 157.2 |
| mdac_bsw (the sampling switch alone) | 275.2 | 93.9 |
| stage (one ota, one mdac, two cmp, the encoder) | 17743.6 | 2612.7 |

## 8. Curves

The plots are made by committed scripts from the runs named.

| Plot | Content | Source |
|---|---|---|
| doc/conv_codes.png | the whole converter's 100 codes against ideal and the model, tt | schematic and model, `python3 doc/plots.py` on run H |
| doc/residue.png | the first stage's residue over its staircase, tt | schematic, same |
| doc/model_spectrum.png | the model's spectrum at 25 MS/s, slow-hot parameters | model, same |
| doc/model_inl_dnl.png | code-density INL and DNL | model, doc/model-records.md |
| doc/model_sndr_sfdr.png | SNDR and SFDR against input frequency | model, doc/model-records.md |
| doc/model_overrange.png | a sine 10% beyond full scale | model, doc/model-records.md |
| doc/layout_stage.png | the drawn first stage | `python3 layout/plot.py` |

## 9. Changes from the reference design

The reference is *DAT 095 Electronic System Design Project, Final Report*, Group A Company D,
Chalmers University of Technology, spring 2009. The table lists what changed and why.

| Reference design | This design | Why |
|---|---|---|
| AMS 0.35 um, +/-1.65 V supplies [3.1] | SKY130, one 1.7 to 1.9 V supply, 0.9 V common mode | the product's process; every level is referred to one supply |
| OTA sized against a guessed 1 pF load; the converter fell to 10 MS/s once real loads were connected [4.1, 5.3] | OTA sized and benched with an instance of the next stage (both sampling arrays, both comparators' threshold capacitors, its own CMFB capacitors, wire estimates) as its load; stage 7 carries a dummy load equal to a full stage's input | the failure that cost the reference design its speed; see README, "The OTA's load" |
| Folded cascode, 400 uA, A0 82 dB [5] | folded cascode with an nfet_01v8_lvt input pair, 320 uA tail, A0 about 70 to 73 dB at the swing ends | sized to the residue budget at 8 bits, not to the reference's gain; lvt pair for headroom at 1.7 V |
| SC common-mode feedback with its own reference; closed-loop gain 1.999 [4.3, 5.3] | SC-CMFB whose refresh capacitors sample refp on one side and refn on the other | the output common mode is set by (refp + refn) / 2 without a separate common-mode generator |
| (no counterpart) | the CMFB's refresh capacitors leave the outputs on the early amplification phase, 0.5 ns before the stage's switches open | the switches' opening kicks the output common mode by about 200 mV; a refresh capacitor still connected then carried the kick into the loop, and the held common mode sat 80 mV high (doc/design-notes.md, Common mode of the stage output) |
| Feedback capacitors 600 fF [4.3] | Cs = Cf = 300 fF a side, four 75 fF MIM units each, separate instances | kT/C at 8 bits allows it (90 uV rms against a 3.9 mV LSB), and it halves the OTA's load; units let each capacitor take its own mismatch draw |
| Comparator: two-stage preamplifier, latch and RS latch, up to 12 ns [3.2, 4.2]; a slow comparator took the laid-out SNR from 48.9 to 33.5 dB [4.6] | StrongARM latch with an SR latch of kit cells, no preamplifier; decision at 2 mV overdrive in well under 1 ns at the slow corners | the decision is budgeted inside the amplification phase (3 ns of 19 ns); redundancy absorbs the offset |
| Threshold from a capacitor ratio C1/(C1+C2) with parasitics in the ratio; 3.4 fF capacitors in the last stage [3.2] | bottom-plate charge redistribution: C1:C2 = 1:3 matched 25 fF units, C1 moved to the reference on the amplification phase, the latch fired 0.5 ns later | parasitics only attenuate, they do not move the threshold; the final comparator is the same cell with its thresholds tied |
| CMOS transmission-gate switches [3.3] | transmission gates with nfet_01v8_lvt n-devices wherever the channel sits near a rail or at vcmi; clock-bootstrapped nfet_01v8_lvt switches for the four input sampling switches, the two flip-around feedback switches and the two DAC switches to refp of every MDAC. This is a change from the specification's transmission-gate switches | at 1.7 V and ss_cold both devices of a gate are near threshold where the channel follows the signal: a 16/16 um sampling gate read 1.0 kohm at 0.9 V and 5.5 kohm near 1.0 V (bench ron) against about 90 ohm in the tracking budget; the feedback switches carry Cf's current inside the OTA's loop at the output's level (0.65 to 1.15 V), where 6/6 um gates left 8.2 mV of residue error at ss_cold; at refp (1.15 V) only a weak pfet conducts in a plain gate. The bootstrapped switch reads 41 to 78 ohm over the corners, flat within 5% over the swing |
| DAC driven from the latch states | DAC selects decoded from the stage's code and enabled only when both comparators are done | a late decision never connects the previous sample's reference, and the impossible state (1, 0) never shorts refp to refn |
| D flip-flops clocked by the delayed phases; clock buffers tapered by 4 from x1 to x256 [4.5] | odd stages' codes captured on one edge of dclk and even stages' on the other, then aligned by delay lines; phase drivers of three inverters tapered by about 4 | each code is captured at least 15 ns from any change, and the latency is fixed at 6 periods |
| Average power 0.349 W [abstract] | 7.89 mW at tt, 25 MS/s (schematic, run H), plus 0.15 mW of logic (flow) | 1.8 V devices and an OTA sized to its real load |

## 10. Known limits

The following are unmet in this version, each a row of signoff/pending.

- The converter's configuration simulates the schematics. On the drawn first stage's extraction
  (run G, doc/extracted.md) the whole converter found no operating point at ff_cold, the first
  stage's residue reached 4.96 mV at ss_cold in one of ten mismatch samples against 2 mV, and
  the model's characterization failed at ss_cold.
- A whole CI run takes 4738 s and 382.2 core-minutes on 8 cores (run H), against 45
  minutes and 180 core-minutes. The kit's device models cost about 2.8 us a device and Newton
  iteration, so the converter's transient takes about 20 minutes a corner alone, and a 2-core
  machine cannot land the run in 120 minutes.
- At the crossing ss, 1.9 V, -20 C the bootstrapped switches hold the 1.95 V device range by
  0.3 mV on the schematic and exceed it by 18 mV for 0.16 ns on the extraction.
- The model's long records (doc/model-records.md) have no ff_cold record: that corner's
  characterization stopped because stage 1's codes differed between its 25 ns and long runs.
  At tt, ss_hot and ss_cold the code-density INL stays within 0.07 LSB and the DNL within
  0.06 LSB, the SNDR within 0.2 dB of 49.96 dB up to Nyquist at 25 MS/s, and a sine 10% beyond
  full scale clamps at 0 and 255 without a wrap.
- A 10x slip of the comparator's latch tail still decides in under 2 ns, so no row catches it.
- In run H the converter at ff_cold ran past the bench's limit of that commit (60 minutes; its
  transient took 3527 s on the loaded machine), so that corner's code error, code-11 count and
  model agreement have no value in it. The limit is now 80 minutes; a lone run of that corner
  under the new limit had not finished when this datasheet was written.
