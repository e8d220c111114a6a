# Schematic against extracted

## 1. Figures

The OTA, the MDAC, the comparator, the sampling switch and the stage that joins them are drawn
(layout/core.py) and extracted by signoff with capacitance only. The table compares each block's
main figure on the schematic and on the extraction at the four corners. Run H is `.ci/run` on a
clean clone of commit 44beafe (2026-12-23): its signoff/core.toml gives the extracted figures
without mismatch and its signoff/adc.toml the schematic ones, the residue with mismatch. The
threshold errors without mismatch are the earlier `signoff sim ... cmp_offset` runs of the same
day on the same comparator, and the extracted code error is run G (section 3).

| Figure | View | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| OTA loop phase margin, ota_pm (deg) | schematic, run H | 80.8 | 89.5 | 92.8 | 77.1 |
| | extracted, run H | 82.9 | 89.9 | 94.2 | 80.1 |
| OTA loop crossover, ota_pm (MHz) | schematic, run H | 107 | 91 | 153 | 130 |
| | extracted, run H | 84 | 73 | 113 | 99 |
| OTA gain at +/-0.25 V a side, ota_pm (dB) | schematic, run H | 71.1 | 66.9 | 70.8 | 72.4 |
| | extracted, run H | 71.1 | 67.0 | 70.8 | 72.4 |
| Comparator decision at 2 mV, cmp_delay (ns) | schematic, run H | | 0.58 | 0.68 | |
| | extracted, run H | | 1.02 | 1.42 | |
| Comparator threshold error, cmp_offset, no mismatch (mV) | schematic | -0.53 | +1.15 | -0.26 | -1.01 |
| | extracted | +0.77 | +2.31 | +11.98 | +0.56 |
| First-stage residue error, residue (mV) | schematic, worst of 10 mismatch samples, run H | 0.38 | 0.51 | 0.79 | 0.55 |
| | extracted stage, no mismatch, run H | 0.32 | 1.00 | 1.93 | 0.36 |
| Converter code error, conv (LSB) | schematic, run H | 1 | 1 | 1 | no value (time-out) |
| | extracted, run G | 1 | 1 | 2 | no result |

The extracted residue is larger than the schematic's at the slow corners. The drawn stage
carries 2.6 pF of wiring, and at ss_cold its comparators trip at +146.5 and -147.3 mV, so one of
the 24 even levels (-145.3 mV) lies 2 mV from a trip point: the decision there is the slowest
of the run and leaves the OTA the least time, and that level is the worst one. The extracted loop crosses lower because the drawn wiring adds to the summing nodes and the
outputs, so its phase margin rises at three corners. The comparator decides more slowly because
its mirror-symmetric latch carries about 5 fF on each integration node, against 2 to 3 fF before.
At ss_cold the extracted threshold sits 11 mV high: the threshold capacitors' bottom plates are
still settling when the bench's latch clock rises 0.5 ns after pa (the clock generator gives
0.84 ns there), as doc/design-notes.md (Drawn cells) explains.

## 2. Drawn cells

The areas and wiring capacitances are signoff's figures (CELL.area_um2 from lvs, CELL.wiring_fF
from pex) from run H.

| Cell | Size (um) | Area (um2) | Wiring (fF) |
|---|---|---|---|
| ota | 63.2 x 50.8 | 3208.5 | 571.6 |
| mdac | 92.4 x 65.4 | 6044.0 | 1329.4 |
| cmp | 21.3 x 20.2 | 430.2 | 157.2 |
| mdac_bsw | 19.5 x 14.1 | 275.2 | 93.9 |
| stage | 111.2 x 159.6 | 17743.6 | 2612.7 |

doc/layout_cells.png shows the three leaf cells and doc/layout_stage.png the stage
(`python3 layout/plot.py` after `make layout`).

## 3. The converter's configuration on the extraction

`make extracted` has signoff extract the drawn cells and merges Magic's parallel fingers into one
kit device with m and mult (layout/merge.py), so that the flat stage holds 438 device lines
instead of 749 with its capacitance unchanged. Run G is `.ci/run` on a clean clone of commit
fda7728 (2026-12-23, 8 cores), in which signoff/adc.toml took ota, mdac, cmp, stage and the
sampling switch mdac_bsw from these netlists, every stage of the converter being the flat
extraction of stage. Its verdict was SIGNOFF FAIL, so the configuration returned to the
schematics and keeps the extraction as a record. The table gives run G's figures, with mismatch
where the row has it.

| Row | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| conv, code error (LSB) | 1 | 1 | **2** | **no result** | 2 (tt 1) |
| conv, held-sample lag, lag_ns | 0.25 | 0.37 | 0.49 | | |
| conv, transient (s) | 2480 | 2462 | 2607 | | |
| power (mW) | 8.63 | | | | 17 |
| residue, worst of 10 mismatch samples (mV) | 0.57 | 1.58 | **4.96** | 0.58 | 2 |
| ota_pm, phase margin (deg) | 82.9 | 89.9 | 94.2 | 80.1 | 60 |
| ota_pm7, phase margin (deg) | 80.6 | 87.5 | 86.1 | 77.5 | 60 |
| cmp_delay (ns) | | 0.99 | 1.38 | | 3 |
| cmp_offset, 3 sigma of 30 samples (mV) | -28.3 / +30.4 | | | | 60 |
| bsw_stress (V) | 1.848 | 1.758 | 1.762 | 1.941 | 1.95 |
| sndr_model (dB) | | 49.88 | **no result** | | 46 |

Three items failed. At ff_cold ngspice found no operating point for the whole converter (gmin
and source stepping failed, then "timestep too small" at the initial point), so conv, code11 and
model_agree had no value there. At ss_cold the residue sits at 1.60 to 2.25 mV over the ten
mismatch samples and 4.96 mV in sample 3, against 1.77 mV on the same stage without mismatch:
the drawn stage's 2.6 pF of wiring leaves the slow corner's settling no margin. The model's
characterization failed at ss_cold because the extracted stage's codes differed between its
short and long runs, and with it the check of the OTA cascode-mirror fault, whose row then failed
without the fault. The 100x latch-tail fault was caught on the extraction; the 10x one was not.

The bootstrapped switches' device voltages, which read 1.975 V at tt on the first drawn stage,
are within the row at every corner on the extraction after two changes in the drawn MDAC and
switch (doc/design-notes.md, Bootstrapped switch device voltages).
