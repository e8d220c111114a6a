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

RESULTS_TABLE

## The OTA's load

LOAD_TEXT

## Commands

Two commands, from the project's root:

- `make` runs the main job: the whole converter on transistors at typical (1.8 V, 27 C), with
  the correction logic cosimulated in Icarus, and prints its figures and rows (code error against
  ideal, code 11 count, supply power, latency, model agreement) as a table.
- `make test` runs the tests: pytest of the measurement code, then `signoff run` on every
  configuration in signoff/, whole. `.ci/run` calls it after installing the Python packages.

Other targets: `make logic`, `make flow`, `make conv-hand CORNER=ss_cold` (the whole converter
outside signoff, with the same kit files).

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
docs/ (datasheet, design notes, design review table, plots), tests/ (cases, faults), Makefile,
.ci/run.
