# Schematic against extracted

## 1. Figures

The OTA, the MDAC and the comparator are drawn (layout/core.py) and extracted by signoff with
capacitance only. The table compares each block's main figure on the schematic and on the
extraction at the four corners, without mismatch. Schematic figures are `signoff sim
signoff/adc.toml BENCH` runs, extracted ones `signoff sim signoff/core.toml BENCH` or the
`signoff run signoff/core.toml` of the same netlist, all of 2026-12-23. The stage is not drawn
yet, so the converter's code error and the first stage's residue exist on the schematic only.

| Figure | View | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| OTA loop phase margin, ota_pm (deg) | schematic | 81.0 | 91.3 | 96.0 | 76.7 |
| | extracted OTA, MDAC and comparators | 82.8 | 89.9 | 94.1 | 80.0 |
| OTA loop crossover, ota_pm (MHz) | schematic | 113 | 98 | 172 | 138 |
| | extracted | 85 | 74 | 115 | 101 |
| OTA gain at +/-0.25 V a side, ota_pm (dB) | schematic | 71.1 | 66.9 | 70.8 | 72.4 |
| | extracted | 71.1 | 67.0 | 70.8 | 72.4 |
| Comparator decision at 2 mV, cmp_delay (ns) | schematic | | 0.58 | 0.68 | |
| | extracted | | 1.02 | 1.41 | |
| Comparator threshold error, cmp_offset, no mismatch (mV) | schematic | -0.53 | +1.15 | -0.26 | -1.01 |
| | extracted | +0.39 | +1.93 | +11.33 | +0.19 |
| First-stage residue error, residue, no mismatch (mV) | schematic | 0.05 | 0.15 | 0.39 | 0.07 |
| | extracted | not drawn | | | |
| Converter code error, conv (LSB) | schematic | 1 | | 1 | |
| | extracted | not drawn | | | |

The extracted loop crosses lower because the drawn wiring adds to the summing nodes and the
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
| mdac | 88.4 x 64.9 | 5742.0 | 1160.5 |
| cmp | 21.3 x 20.2 | 430.2 | 153.4 |

doc/layout_cells.png shows the three cells (`python3 layout/plot.py` after `make layout`).
