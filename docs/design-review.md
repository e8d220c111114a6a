# Design review table

One line for each finding of the plan's design review (shared design review, IDs R1 to R11) and of
its second round (cases S1 to S3): the test or run that shows the fix, and its latest result.
Every figure is from the transistor schematic unless it says model; "session run" is the whole
`signoff run signoff/adc.toml` of 2026-12-22 whose report is quoted in README.md, and a named
`signoff sim` is a single bench run of the same day. Nothing here is drawn or extracted yet.

| ID | Finding, in short | Shown by | Latest result |
|---|---|---|---|
| R1 | Comparators latched before their threshold existed | cmp_offset (threshold near +Vref/4), residue, conv rows; in the design, lat = l1/l2 is p2/p1 delayed (clkgen bench prints the delay) | RESULT_R1 |
| R2 | DAC selects from raw, stale latch states | bench stage_r2: stage 1's SR latches held at (1, 0) by bench sources, input +0.3 V (code 10 if the comparators were free); the late decision near a threshold is in the residue staircase (levels 2 mV from +/-125 mV) | RESULT_R2 |
| R3 | Threshold formula put parasitics in the wrong place | cmp_offset at every corner without mismatch (mean error near zero) and with 30 samples at tt | RESULT_R3 |
| R4 | ota_pm's .ac had no defined operating point | ota_pm prints no pm_deg unless the .op output common mode and control level lie within 10 mV of the same network's transient (op_err_mv) | RESULT_R4 |
| R5 | SNDR budget did not reach 46 dB | model bench: sndr_db at the slow corners with its breakdown (gain, settling, thresholds, tracking, kT/C) printed beside it | RESULT_R5 |
| R6 | A0 at the swing ends | ota_pm's a0_min_db at +/-0.25 V a side; residue row | RESULT_R6 |
| R7 | CI time counted half the converter runs | agreement folded into the conv bench (one transistor run a corner gives code_err_lsb and code_dev_lsb); .ci/run prints the wall time of each signoff run | RESULT_R7 |
| R8 | Transmission gates nearly off at mid-rail, ss_cold, 1.7 V | bench ron (sampling switch over the swing, every corner; the ss_cold run is the crossing record) | RESULT_R8 |
| R9 | Start-up figure passed a reference that never starts | startup prints settle_us only if the final current is within 5% of the .op current and the start-up branch carries under 1% of it; a copy with the start-up injector disabled printed no figure (by hand, tt; docs/design-notes.md) | RESULT_R9 |
| R10 | cmp_delay measured on an output that may not move | cmp_delay finds its trip point first, forces the opposite state, and prints nothing without a crossing inside lat; with q and qb swapped it printed no figure (by hand); the planted 100x tail fault gives no figure | RESULT_R10 |
| R11 | 40 MS/s figure built from 25 MS/s numbers; capture rule | model bench characterizes the blocks again with the 40 MS/s clock for sndr40_db; odd and even codes are captured on opposite dclk edges and the logic bench runs at 40 ns and 25 ns | RESULT_R11 |
| S1 | The first stage is never drawn as one core | not built yet: no layout exists (signoff/pending: `layout`, `core`) | open |
| S2 | The residue bench never gives the OTA the short settling time of a late decision | residue staircase has 4 levels 2 mV from the nominal thresholds +/-125 mV; per-draw trip points are **not yet** searched (signoff/pending: `residue_trip_levels`) | partly done |
| S3 | Stage 7's OTA had under half the benched load | adc_core puts nine 75 fF MIM units a side on stage 7's output (a full stage's load less the final comparator); bench ota_pm7 runs ota_pm's network with stage 7's own load (final comparator and the dummy units) at every corner | RESULT_S3 |
