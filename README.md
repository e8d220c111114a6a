# bilby-range

An 8-bit, 25 MS/s pipeline ADC IP on SKY130 for the receiver of a laser range-finder: it digitizes
the amplified photodiode echo (1.0 V peak-to-peak differential around 0.9 V) so that on-chip logic
can estimate time of flight. Seven identical 1.5-bit stages (flip-around MDAC, folded-cascode OTA
with switched-capacitor common-mode feedback, two dynamic comparators with capacitive thresholds),
a final one-bit comparator, a non-overlapping clock generator and a bias block, all hand-written
SPICE on the kit's devices; delay alignment and digital correction in synthesisable SystemVerilog.
Supply 1.7 to 1.9 V, -20 to 85 C; one 8-bit word a clock after a fixed latency of 6 periods.

What sets the design apart: every block is designed against its real neighbours from the first
cut. The OTA is sized and benched with an instance of the next stage as its load, not a guessed
capacitor (the reference 0.35 um design of this architecture fell from 25 to 10 MS/s because its
OTA had been sized against 1 pF). See "The OTA's load" below.

## Block diagram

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
   | MDAC: Cs = Cf = 4 x 75 fF a side, flip-around     |   | clkgen: p1 p2,   |   | bias:  |
   | OTA: folded cascode, SC-CMFB (refp/refn refresh)  |   | early p1e p2e,   |   | beta   |
   | cmp +Vref/4, cmp -Vref/4: C1:C2 = 1:3, StrongARM  |   | latch l1 l2,     |   | mult., |
   | encoder: code 10/01/00, DAC selects gated by done |   | dclk             |   | ib1..7 |
   +--------------------------------------------------+   +------------------+   | vcmi   |
                                                                                  +--------+
   c[14:0] --> rtl/bilby_correct.sv (odd codes on dclk rise, even on fall; d = sum (D_k+1) 2^(7-k) + c8)
           --> d[7:0], latency 6 periods
```

## Results

Figures from transistors (schematic: nothing is drawn or extracted yet) or from the model, as each
row says. "Run A" is `.ci/run` on a clean clone of this repository on 2026-12-22 (`signoff run
signoff/adc.toml`, 2989 s wall on 8 cores); its converter bench ran out of time at ss_cold and
ff_cold, which "run B" (`signoff sim signoff/adc.toml conv --corner ss_cold,ff_cold`, the same
day, after the bench's time limit was raised) completed. The verdict of run A was SIGNOFF FAIL
for those two timed-out runs alone; signoff/pending lists what is unmet now.

| Row (limit) | Figure | Source, run |
|---|---|---|
| conv_tt: code error at typical (<= 1 LSB) | **1 LSB** | transistors, run A |
| conv: code error at every corner (<= 2 LSB) | **2 LSB** worst (ss_cold); 1 at tt, ss_hot and ff_cold | transistors, runs A and B |
| code11: stage codes of 11 (0) | **0** at every corner | transistors, runs A and B |
| power: supply power at typical, 25 MS/s (<= 17 mW) | **7.53 mW** (logic 0.15 mW more: 7.68 mW for the IP) | transistors, run A; logic from the flow |
| residue: first-stage residue error, 10 mismatch samples a corner (<= 2 mV) | **1.06 mV** worst (ss_cold sample 8); 0.21 to 1.06 mV over the 40 runs | transistors, run A |
| ota_pm: OTA loop phase margin (>= 60 deg) | **76.7 deg** worst (ff_cold); 81.0 tt, 91.3 ss_hot, 96.0 ss_cold | transistors, run A |
| cmp_delay: decision at 2 mV overdrive, slow corners (<= 3 ns) | **0.68 ns** (ss_cold), 0.58 ns (ss_hot) | transistors, run A |
| cmp_offset: threshold error, 3 sigma of 30 samples (+/-60 mV) | **-30.4 / +27.5 mV** | transistors, run A |
| startup: bias settling after the supply ramp (<= 5 us) | **0 us** at every corner (the reference follows the ramp; guards of design review R9 hold) | transistors, run A |
| model_agree: model against transistors, same 100 samples (<= 1 LSB) | **1 LSB** worst (tt, ss_hot, ss_cold); 0 at ff_cold | model and transistors, runs A and B |
| sndr_model: SNDR at 12.1 MHz, slow-corner parameters (>= 46 dB) | **49.90 dB** (ss_hot), 49.94 dB (ss_cold) | model, run A (noise: kT/C only, see below) |
| sndr_model_40 (stretch, >= 45 dB) | **49.64 dB** (ss_cold), 49.88 dB (ss_hot) | model, run A |
| logic_bench, logic_reset (0, 0) | **0 mismatches, 0 unknown bits** at 25 and 40 MS/s | logic, run A |
| flow: violations, setup and hold slack, slow and fast, 5% derate | **0; +9.15 ns; +0.12 ns** | logic through the stock flow, run A |

Other figures of run A: OTA A0 at the swing ends (+/-0.25 V a side) 66.9 dB at ss_hot, 71.1 dB at
tt; loop crossover 98 to 172 MHz; bias current 8.1 to 12.9 uA over the corners and vcmi 0.88 to
0.93 V. The model's noise is the sampling networks' kT/C only (76 to 91 uV rms); the OTA's noise
is not in it yet, so its SNDR is near the ideal 49.96 dB and is not yet a noise figure. One
transistor run of the whole converter takes 31 to 35 minutes a corner (sharing 8 cores with the
other runs), against the architecture's 15-minute budget; doc/design-notes.md says what was
done about it.

## The OTA's load

The OTA is never benched against a lumped capacitor. Its bench (benches/ota_pm.sp) instantiates the
real next stage in its sampling phase on the OTA's outputs: the next MDAC (ip/mdac.spice, Cs + Cf
through its bootstrapped sampling switches, top plates held at vcmi), the next stage's two
comparators (ip/cmp.spice, threshold capacitors sampling), the next stage's idle OTA on those
summing nodes, and the wire estimates of ip/stage.spice. The OTA's own CMFB capacitors are in its
cell, and its own MDAC closes the loop in the amplification phase. Per side, as formed there:

| Part of the load | fF |
|---|---|
| next stage's Cs + Cf (four 75 fF units each) | 600 |
| two comparators' C1 + C2 (1 + 3 units of 25 fF each) | 200 |
| CMFB capacitors in the OTA (Cc + Cr, two 25 fF units each) | 100 |
| wiring estimate to ground (stage.spice) | 150 |
| own Cf in series with Cs and the input capacitance, in the feedback network | about 170 |
| **total, before switch and junction capacitance** | **about 1.22 pF** |

That is what the architecture's budget (Budgets: OTA load) counted, and what the reference design's
guessed 1 pF missed. Stage 7 has no next stage, so ip/adc_core.spice gives it a dummy load of nine
75 fF units a side, and bench ota_pm7 shows its loop with that load (ota_pm7's figures below).

## Commands

Two commands, from the project's root:

- `make` runs the main job: the whole converter on transistors at typical (1.8 V, 27 C), with
  the correction logic cosimulated in Icarus, and prints its figures and rows (code error against
  ideal, code 11 count, supply power, latency, model agreement) as a table.
- `make test` runs the tests: pytest of the measurement code, then `signoff run` on every
  configuration in signoff/, whole. `.ci/run` calls it after installing the Python packages.

Other targets: `make logic`, `make flow`, `make conv-hand CORNER=ss_cold` (the whole converter
outside signoff, with the same kit files), and `make crossings` (outside CI: each block's shortest
bench at the specification's crossing corners; writes doc/crossings.md, failures included).

## Tools the project needs

- **signoff**, the sign-off command of this project (`signoff help`). It runs the benches at the
  corners of signoff/adc.limits.toml, with seeded mismatch where a row asks for it, and holds
  each figure to the specification. Its last line is the verdict: only **SIGNOFF PASS** is signed
  off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the one list
  of what is unmet; it is not a sign-off.
- ngspice (with XSPICE d_cosim and Icarus's libvvp), Icarus Verilog, the OpenROAD flow scripts
  ($FLOW_HOME) with Yosys and OpenSTA, the SKY130 kit ($PDK_ROOT), python3 with numpy, scipy and
  pytest.

## Repository

ip/ (SPICE, one block a file), benches/ (decks and bench commands), measure/ (codes, residue and
spectrum, with tests in tests/), model/ (real-number SystemVerilog model and its characterization
decks in model/char/), rtl/, flow/, signoff/ (configuration, the locked limits, pending),
doc/ (datasheet, design notes, design review table, plots), tests/ (cases, faults), Makefile,
.ci/run.
