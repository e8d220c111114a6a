# Schematic against extracted

## 1. Figures

The OTA, the MDAC, the comparator and the stage that joins them are drawn (layout/core.py) and
extracted by signoff with capacitance only. The table compares each block's main figure on the
schematic and on the extraction at the four corners, without mismatch. Schematic figures are `signoff sim
signoff/adc.toml BENCH` runs, extracted ones the `signoff run signoff/core.toml` of run D (the
clean-clone `.ci/run` of commit 832025d, whose netlists the final commit keeps) and, for the threshold error, `signoff sim
signoff/core.toml cmp_offset` on the same netlist, all of 2026-12-23. The converter itself is
still simulated on the schematic (signoff/pending: extracted_converter); section 3 gives a trial
of its benches on the extraction.

| Figure | View | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| OTA loop phase margin, ota_pm (deg) | schematic | 81.0 | 91.3 | 96.0 | 76.7 |
| | extracted OTA, MDAC and comparators | 82.9 | 89.9 | 94.2 | 80.1 |
| OTA loop crossover, ota_pm (MHz) | schematic | 113 | 98 | 172 | 138 |
| | extracted | 84 | 73 | 113 | 100 |
| OTA gain at +/-0.25 V a side, ota_pm (dB) | schematic | 71.1 | 66.9 | 70.8 | 72.4 |
| | extracted | 71.1 | 67.0 | 70.8 | 72.4 |
| Comparator decision at 2 mV, cmp_delay (ns) | schematic | | 0.58 | 0.68 | |
| | extracted | | 1.02 | 1.42 | |
| Comparator threshold error, cmp_offset, no mismatch (mV) | schematic | -0.53 | +1.15 | -0.26 | -1.01 |
| | extracted | +0.77 | +2.31 | +11.98 | +0.56 |
| First-stage residue error, residue, no mismatch (mV) | schematic | 0.05 | 0.15 | 0.39 | 0.07 |
| | extracted stage | 0.32 | 1.01 | 1.77 | 0.44 |
| Converter code error, conv (LSB) | schematic | 1 | 1 | 1 | |
| | extracted | not run | | | |

The extracted residue is larger than the schematic's at the slow corners. The drawn stage
carries 2.6 pF of wiring, and at ss_cold its comparators trip at +145.6 and -146.4 mV, so one of
the 24 even levels (-145.8 mV) lies 0.6 mV from a trip point: the decision there is the slowest
of the run and leaves the OTA the least time, and that level is the worst one. The extracted loop crosses lower because the drawn wiring adds to the summing nodes and the
outputs, so its phase margin rises at three corners. The comparator decides more slowly because
its mirror-symmetric latch carries about 5 fF on each integration node, against 2 to 3 fF before.
At ss_cold the extracted threshold sits 11 mV high: the threshold capacitors' bottom plates are
still settling when the bench's latch clock rises 0.5 ns after pa (the clock generator gives
0.84 ns there), as doc/design-notes.md (Drawn cells) explains.

## 2. Drawn cells

The areas and wiring capacitances are signoff's figures (CELL.area_um2 from lvs, CELL.wiring_fF
from pex) from the same run.

| Cell | Size (um) | Area (um2) | Wiring (fF) |
|---|---|---|---|
| ota | 63.2 x 50.8 | 3208.5 | 571.6 |
| mdac | 88.4 x 65.4 | 5786.2 | 1286.3 |
| cmp | 21.3 x 20.2 | 430.2 | 157.2 |
| stage | 111.2 x 159.6 | 17743.6 | 2570.4 |

doc/layout_cells.png shows the three leaf cells and doc/layout_stage.png the stage
(`python3 layout/plot.py` after `make layout`).

## 3. The converter's benches on the extraction

`make extracted` has signoff extract the four drawn cells and merges Magic's parallel fingers
into one kit device with m and mult (layout/merge.py), so that the flat stage holds 430 device
lines instead of 709 with its capacitance unchanged. The table gives a trial of
signoff/adc.toml with ota, mdac, cmp and stage taken from these netlists, against the unchanged
configuration. Each figure is one `signoff sim signoff/adc.toml BENCH --samples 0` of
2026-12-23 on commit 89a22df's netlists, the machine shared with other runs.

| Figure | Corner | Schematic | Extracted, merged |
|---|---|---|---|
| residue err_mv (mV) | tt | 0.34 | 0.33 |
| residue err_mv (mV) | ss_cold | 0.69 | 1.78 |
| ota_pm pm_deg (deg) | tt | 80.8 | 82.9 |
| ota_pm op_err_mv (mV) | tt | 3.71 | 1.61 |
| ota_pm7 pm_deg (deg) | tt | 78.9 | 80.6 |
| cmp_delay t_decide_ns (ns) | ss_cold | 0.68 | 1.38 |
| cmp_offset thr_err_mv (mV) | tt | -0.53 | +0.77 |
| bsw_stress vmax_v (V) | tt | 1.850 | **1.975** |
| conv code_err_lsb | tt | 1 | 1 |
| conv code_err_lsb | ff_cold | 1 (run E) | 1 |
| conv transient (s) | tt | 1160 | 1559 |
| conv transient (s) | ff_cold | 3061 (run E, CI load) | 2259 |

The bootstrapped switches' device voltages exceed the 1.95 V row on the extraction: the n-side
refp DAC switch's MPK sees 1.975 V gate-source for 0.15 ns at tt, because the extracted select
complement (snb) undershoots to -175 mV and overshoots to 1.94 V where the schematic's stays
within a few tens of millivolts of the rails. The bench reads the MDAC's inner nets by their flat
names (xs1.xmdac_xssp_g for xs1.xmdac.xssp.g) on the extraction. The model's characterization
deck for the switch resistance instantiates mdac_bsw, which a flat extraction does not hold, so
the converter bench's agreement figure could not be formed on the extraction.

In the conv trial the composed deck held the flat stage from the extraction ahead of the
schematic stage that the bench's own includes add; ngspice keeps the first definition and
ignores the second (its log warns of the redefinition), so the trial's figures are those of
the flat stage. The planted faults that patch a drawn cell's schematic reach a converter that
simulates the extraction only if the patch changes the layout generator too. Such two-sided
patches were drawn and matched by LVS in a copy of the project: on the extraction the OTA's
cascode-mirror fault reads a0_db 35.6 against 72.2 (ota_pm, tt), the 10x latch tail decides in
1.74 ns at ss_hot and 1.94 ns at ss_cold (still inside 3 ns, so it stays a listed miss), and the
100x tail gives no decision at either slow corner. The same comparator without a fault decides
in 0.99 ns at ss_hot on the merged extraction.
