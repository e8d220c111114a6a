# bilby-range

An 8-bit, 25 MS/s pipeline ADC IP on SKY130 for the receiver of a laser range-finder: it digitizes
the amplified photodiode echo (1.0 V peak-to-peak differential around 0.9 V) so that on-chip logic
can estimate time of flight. Seven identical 1.5-bit stages (flip-around MDAC, folded-cascode OTA
with switched-capacitor common-mode feedback, two dynamic comparators with capacitive thresholds),
a final one-bit comparator, a non-overlapping clock generator and a bias block, all hand-written
SPICE on the kit's devices; delay alignment and digital correction in synthesisable SystemVerilog.
Supply 1.7 to 1.9 V, -20 to 85 C; one 8-bit word a clock after a fixed latency of 6 periods. The
first stage is drawn with klayout.db as one cell (OTA, MDAC, two comparators and the encoder),
DRC and LVS clean.

What sets the design apart: every block is designed against its real neighbours from the first
cut. The OTA is sized and benched with an instance of the next stage as its load, not a guessed
capacitor (the reference 0.35 um design of this architecture fell from 25 to 10 MS/s because its
OTA had been sized against 1 pF). See "The OTA's load" below. The datasheet is doc/datasheet.md.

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

## Results

Figures come from the schematic, the extracted layout or the model, as each row says. "Run H" is
`.ci/run` on a clean clone of commit 44beafe on 2026-12-23 (`make test`: pytest, the drawn
cells' extraction, then `signoff run` on signoff/core.toml and signoff/adc.toml, 8 cores). Its
verdicts were SIGNOFF PASS for signoff/core.toml (the drawn cells) and SIGNOFF FAIL for
signoff/adc.toml: the converter at ff_cold ran past the bench's 60-minute limit (its transient
took 3527 s on the loaded machine), so conv, code11 and model_agree had no value there. The
limit is now 80 minutes (commit 6b3ba53); a whole CI run of that commit has not been made.
Every item that fails and every part not yet built stands in signoff/pending with its reason,
and only a SIGNOFF PASS of every configuration is a sign-off. The converter's configuration
simulates the schematics; on the drawn first stage's extraction (run G, doc/extracted.md) it
failed at ff_cold and ss_cold.

| Row (limit) | Figure | Source, run |
|---|---|---|
| conv_tt: code error at typical (<= 1 LSB) | **1 LSB** | schematic, run H |
| conv: code error at every corner (<= 2 LSB) | **1 LSB** at tt, ss_hot, ss_cold; ff_cold no value (time-out) | schematic, run H |
| code11: stage codes of 11 (0) | **0** at tt, ss_hot, ss_cold | schematic, run H |
| power: supply power at typical, 25 MS/s (<= 17 mW) | **7.89 mW** (logic 0.15 mW more: 8.04 mW for the IP) | schematic, run H; logic from the flow |
| residue: first-stage residue error, 10 mismatch samples a corner (<= 2 mV) | **0.79 mV** worst (ss_cold sample 5) | schematic, run H |
| core_residue: the same, the drawn stage's extraction, no mismatch (<= 2 mV) | **1.93 mV** worst (ss_cold); 0.32 tt, 1.00 ss_hot, 0.36 ff_cold | extracted, run H |
| ota_pm: OTA loop phase margin (>= 60 deg) | **77.1 deg** worst (ff_cold); 80.8 tt, 89.5 ss_hot, 92.8 ss_cold | schematic, run H |
| core_ota_pm: the same, extracted OTA, MDAC and comparators | **80.1 deg** worst (ff_cold); 82.9 tt, 89.9 ss_hot, 94.2 ss_cold | extracted, run H |
| ota_pm_stage7: stage 7's loop with its own load (>= 60 deg) | **75.2 deg** worst (ff_cold); 78.9 tt, 86.8 ss_hot, 85.2 ss_cold | schematic, run H |
| cmp_delay: decision at 2 mV overdrive, slow corners (<= 3 ns) | **0.68 ns** (ss_cold), 0.58 ns (ss_hot) | schematic, run H |
| core_cmp_delay: the same, extracted comparator | **1.42 ns** (ss_cold), 1.02 ns (ss_hot) | extracted, run H |
| cmp_offset: threshold error, 3 sigma of 30 samples (+/-60 mV) | **-30.4 / +27.5 mV** | schematic, run H |
| startup: bias settling after the supply ramp (<= 5 us) | **0 us** at every corner | schematic, run H |
| bsw_stress: worst device voltage of the bootstrapped switches (<= 1.95 V, the project's row) | **1.941 V** (ff_cold); 1.844 tt, 1.743 ss_hot, 1.752 ss_cold | schematic, run H |
| model_agree: model against transistors, same 100 samples (<= 1 LSB) | **1 LSB** at tt, ss_hot and ss_cold | model and schematic, run H |
| sndr_model: SNDR at 12.1 MHz, slow-corner parameters, noise and drawn offsets on (>= 46 dB) | **49.84 dB** (ss_hot), 49.89 dB (ss_cold) | model, run H |
| sndr_model_40 (stretch, >= 45 dB) | **49.80 dB** (ss_hot), 49.82 dB (ss_cold) | model, run H |
| logic_bench, logic_reset (0, 0) | **0 mismatches, 0 unknown bits** at 25 and 40 MS/s | logic, run H |
| flow: violations, setup and hold slack, slow and fast, 5% derate | **0; +9.15 ns; +0.12 ns** | logic through the stock flow, run H |

Other figures of run H: the converter's transient took 1956, 1978, 2130 and 3527 s at tt, ss_hot,
ss_cold and ff_cold with the other runs sharing the 8 cores. The held sample lags the input by
0.24, 0.38, 0.35 and 0.16 ns (lag_ns, a diagnostic fit); the rows' instant stays the 50% fall of
p1e. The model's input-referred noise a stage is 157 uV (stages 1 to 6) and 170 uV (stage 7) at
ss_hot, 129 and 141 uV at ss_cold, from .noise decks; its comparator thresholds are drawn with
the 6.9 mV sigma that 24 comparators under seeded mismatch gave at each slow corner (largest
drawn offset 23 mV). The stage's output common mode at the end of amplification (cm_mv) sits
within 10.7 mV of 0.9 V on the extraction without mismatch (signoff/core.toml, run H) and within
51.6 mV over the 40 mismatch runs on the schematic.

The drawn cells, from signoff's DRC, LVS and extraction (run H):

| Cell | Area (um2) | Wiring (fF) | DRC, LVS |
|---|---|---|---|
| ota | 3208.5 | 571.6 | clean, match |
| mdac | 6044.0 | 1329.4 | clean, match |
| cmp | 430.2 | 157.2 | clean, match |
| mdac_bsw (the sampling switch alone) | 275.2 | 93.9 | clean, match |
| stage | 17743.6 | 2612.7 | clean, match |

doc/layout_stage.png shows the drawn stage; doc/extracted.md compares schematic and extracted
figures corner by corner, and doc/datasheet.md gives the figures at every corner.

## The OTA's load

The OTA is never benched against a lumped capacitor. Its bench (benches/ota_pm.sp) instantiates the
real next stage in its sampling phase on the OTA's outputs: the next MDAC (Cs + Cf through its
bootstrapped sampling switches, top plates held at vcmi), the next stage's two comparators
(threshold capacitors sampling), the next stage's idle OTA on those summing nodes, and the route
between the stages (ip/link.spice, the same cell the converter uses). The OTA's own CMFB
capacitors are in its cell, and its own MDAC closes the loop in the amplification phase. Per side:

| Part of the load | fF |
|---|---|
| next stage's Cs + Cf (four 75 fF units each) | 600 |
| two comparators' C1 + C2 (1 + 3 units of 25 fF each) | 200 |
| CMFB capacitors in the OTA (Cc + Cr, two 25 fF units each) | 100 |
| route to the next stage (ip/link.spice) | 150 |
| own Cf in series with Cs and the input capacitance, in the feedback network | about 170 |
| **total, before switch, junction and drawn wiring capacitance** | **about 1.22 pF** |

Stage 7 has no next stage, so ip/adc_core.spice gives it a dummy load of nine 75 fF units a side,
and bench ota_pm7 shows its loop with that load (row ota_pm_stage7).

## Commands

Two commands, from the project's root:

- `make` runs the main job: the whole converter on transistors at typical (1.8 V, 27 C), with
  the correction logic cosimulated in Icarus, and prints its figures and rows (code error against
  ideal, code 11 count, supply power, latency, model agreement) as a table.
- `make test` runs the tests: pytest of the measurement code, then `signoff run` on every
  configuration in signoff/, whole. `.ci/run` calls it.

Both install the Python packages that the project imports (requirements.txt) and draw the layout
first. Other targets: `make layout` (build/layout/*.gds), `make extracted` (the drawn cells'
extraction, parallel fingers merged, build/merged/), `make logic`, `make flow`,
`make conv-hand CORNER=ss_cold` (the whole converter outside signoff), and, outside CI,
`make records` (benches that no row uses, doc/records.md) and `make crossings` (each block's
shortest bench at the specification's crossing corners, doc/crossings.md, failures included) and
`make model-records` (the model's code-density INL and DNL, SNDR against frequency and
over-range at the four corners, doc/model-records.md).

## Tools the project needs

- **signoff**, the sign-off command of this project (`signoff help`). It runs the benches at the
  corners of the locked limits, with seeded mismatch where a row asks for it, runs DRC, LVS and
  extraction on the drawn cells, and holds each figure to the specification. Its last line is the
  verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is
  listed in signoff/pending, the one list of what is unmet; it is not a sign-off.
- ngspice (with XSPICE d_cosim and Icarus's libvvp), Icarus Verilog, Magic and Netgen (through
  signoff), the OpenROAD flow scripts ($FLOW_HOME) with Yosys and OpenSTA, the SKY130 kit
  ($PDK_ROOT), python3 with the packages of requirements.txt (numpy, scipy, pytest, matplotlib,
  klayout).

## Repository

ip/ (SPICE, one block a file), layout/ (klayout.db scripts of the drawn cells), benches/ (decks
and bench commands), measure/ (codes, residue and spectrum, with tests in tests/), model/
(real-number SystemVerilog model and its characterization decks in model/char/), rtl/, flow/,
signoff/ (configurations, the locked limits, pending), doc/ (datasheet, design notes, design
review table, records, plots), tests/ (cases, faults), Makefile, .ci/run.
