# Design review table

One line for each finding of the plan's design review (shared design review, IDs R1 to R11) and of
its second round (cases S1 to S3): the test or run that shows the fix, and its latest result.
Every figure is from the transistor schematic unless it says model. "Run A" is `.ci/run` on a clean
clone (the whole `signoff run signoff/adc.toml`) of 2026-12-22, quoted in README.md; "run B" is
the converter bench at ss_cold and ff_cold that completed it; a named `signoff sim` is a single
bench run of the same day. Nothing here is drawn or extracted yet.

| ID | Finding, in short | Shown by | Latest result |
|---|---|---|---|
| R1 | Comparators latched before their threshold existed | cmp_offset (threshold near +Vref/4), residue, conv rows; in the design, lat = l1/l2 is p2/p1 delayed (clkgen bench prints the delay) | cmp_offset: 3-sigma bounds -30.4 / +27.5 mV about +125 mV (run A); trip point found by cmp_delay 126.1 mV at ss_hot, 124.7 mV at ss_cold (run A); latch clocks 0.48 to 0.87 ns after their phase (signoff sim clkgen, 4 corners); residue 1.06 mV worst (run A) |
| R2 | DAC selects from raw, stale latch states | bench stage_r2: stage 1's SR latches held at (1, 0) by bench sources, input +0.3 V (code 10 if the comparators were free); the late decision near a threshold is in the residue staircase (levels 2 mV from +/-125 mV) | held at (1, 0) with vin = +0.3 V: residue 0.5994 V (2 vin, code 01), 0.023 pC from refp's source a phase (a short would draw about 15 pC), selects rise 0.21 ns after both comparators are done (signoff sim stage_r2, tt; a record, no row) |
| R3 | Threshold formula put parasitics in the wrong place | cmp_offset at every corner without mismatch (mean error near zero) and with 30 samples at tt | without mismatch: -0.53 mV tt, +1.15 ss_hot, -0.26 ss_cold, -1.01 ff_cold (signoff sim cmp_offset); with 30 samples at tt: 3-sigma -30.4 / +27.5 mV (run A) |
| R4 | ota_pm's .ac had no defined operating point | ota_pm prints no pm_deg unless the .op output common mode and control level lie within 10 mV of the same network's transient (op_err_mv) | op_err_mv 4.9 tt, 3.3 ss_hot, 2.7 ss_cold, 9.5 ff_cold: pm_deg printed at all four (run A); during design the check withheld pm_deg twice (1 Tohm paths lost to leakage; a 16 um bootstrapped feedback switch moved the switched common mode 10 to 13 mV), docs/design-notes.md |
| R5 | SNDR budget did not reach 46 dB | model bench: sndr_db at the slow corners with its breakdown (gain, settling, thresholds, tracking, kT/C) printed beside it | model: sndr_db 49.90 (ss_hot), 49.94 (ss_cold) with gain, DAC step, settling, thresholds, tracking and kT/C printed beside it (run A); the OTA's noise is not in the model yet (signoff/pending: model_ota_noise), so the noise share of the budget is not yet shown |
| R6 | A0 at the swing ends | ota_pm's a0_min_db at +/-0.25 V a side; residue row | a0_min_db 66.9 at ss_hot, 70.8 to 72.4 elsewhere (run A); residue 1.06 mV worst over 40 mismatch runs (run A) |
| R7 | CI time counted half the converter runs | agreement folded into the conv bench (one transistor run a corner gives code_err_lsb and code_dev_lsb); .ci/run prints the wall time of each signoff run | run A: 2992 s of CI wall time on 8 cores; its converter runs take 31 to 35 minutes of transient a corner, so CI is over the 30-minute aim (and the bench's 40-minute limit, now 90, cut two corners of run A) |
| R8 | Transmission gates nearly off at mid-rail, ss_cold, 1.7 V | bench ron (sampling switch over the swing, every corner; the ss_cold run is the crossing record) | bootstrapped input switches: 54 / 52 / 76 / 40 ohm at 0.9 V and 55 / 54 / 78 / 41 ohm worst over 0.65 to 1.15 V at tt / ss_cold / ss_hot / ff_cold (signoff sim ron); the former 16/16 um gates read 994 ohm and 5.5 kohm at ss_cold; crossing ff, 85 C, 1.7 V: 65 / 67 ohm (signoff sim with --at) |
| R9 | Start-up figure passed a reference that never starts | startup prints settle_us only if the final current is within 5% of the .op current and the start-up branch carries under 1% of it; a copy with the start-up injector disabled printed no figure (by hand, tt; docs/design-notes.md) | settle_us 0 at all four corners; final current within 0.0005% of the .op current, start-up branch under 0.00003% of it (run A); with the injector disabled the reference stays at 4 pA and no figure is printed (by hand, tt) |
| R10 | cmp_delay measured on an output that may not move | cmp_delay finds its trip point first, forces the opposite state, and prints nothing without a crossing inside lat; with q and qb swapped it printed no figure (by hand); the planted 100x tail fault gives no figure | t_decide_ns 0.58 (ss_hot), 0.68 (ss_cold) (run A); the planted 100x tail fault prints no figure and is caught (run A, faults); the 10x fault still decides in about 1 ns and is not caught: a listed miss |
| R11 | 40 MS/s figure built from 25 MS/s numbers; capture rule | model bench characterizes the blocks again with the 40 MS/s clock for sndr40_db; odd and even codes are captured on opposite dclk edges and the logic bench runs at 40 ns and 25 ns | sndr40_db 49.88 (ss_hot), 49.64 (ss_cold) from characterization at 25 ns (run A, model); logic bench 0 mismatches at 40 ns and at 25 ns (run A) |
| S1 | The first stage is never drawn as one core | not built yet: no layout exists (signoff/pending: `layout`, `core`) | open |
| S2 | The residue bench never gives the OTA the short settling time of a late decision | residue staircase has 4 levels 2 mV from the nominal thresholds +/-125 mV; per-draw trip points are **not yet** searched (signoff/pending: `residue_trip_levels`) | partly done |
| S3 | Stage 7's OTA had under half the benched load | adc_core puts nine 75 fF MIM units a side on stage 7's output (a full stage's load less the final comparator); bench ota_pm7 runs ota_pm's network with stage 7's own load (final comparator and the dummy units) at every corner | ota_pm7 pm_deg 78.7 tt, 87.1 ss_hot, 84.2 ss_cold; at ff_cold no figure: its operating-point check reads 13.4 mV (signoff sim ota_pm7, 4 corners; listed as ota_pm7_ff_cold) |
