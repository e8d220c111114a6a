..
   ------------------------------------------------------------------------------
   design_review.rst  Findings of the design review and what shows each fix
   ------------------------------------------------------------------------------

=============
Design review
=============

1. Findings
===========

The plan was reviewed twice by reading: once before any circuit (R1 to R11), and once after
the first cut, when the first stage was to be drawn and the MDAC's signal-following switches
were bootstrapped (S1 to S3 for the review's second round of cases, V1 to V5 for its findings).
Each row gives the failing case, its severity, the fix or the reason for none, and the test or
run that covers it with its latest result. Figures are transistor-level on the schematic unless
the row says extracted or model. "Run A" is the whole `.ci/run` of the first cut; "run D" is
the whole `.ci/run` on a clean clone of commit 832025d (2026-12-23); run G is the same on commit
fda7728 with the converter on the drawn cells' extraction, and run H on commit 44beafe with the
converter on the schematics; a named `signoff sim` is a single bench run of the same day on the
netlist described.

The severity scale is: high, the converter misses a binding row or fails outright; medium, a
row is met without margin or a check can pass a broken circuit; low, cost or time only.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, latest result
   * - R1
     - Comparators latched before their threshold existed: vin = +0.3 V could give code 00 and a
       1.1 V residue
     - high
     - C1 moves to the threshold on pa; the latch clock rises about 0.5 ns later
     - cmp_offset (threshold near +Vref/4), residue and conv rows. Latch clocks 0.61, 0.81, 0.84,
       0.48 ns after their phase at tt, ss_hot, ss_cold, ff_cold (make records, clkgen)
   * - R2
     - DAC selects from raw, stale latch states: a late decision connects the previous sample's
       reference; state (1, 0) shorts refp to refn
     - high
     - Selects decoded from the held code, enabled by pa and both comparators' done
     - Bench stage_r2 (make records): held at (1, 0) with vin = +0.3 V the residue reads 2 vin
       (code 01) within 0.6 to 2.0 mV and takes 0.03 to 0.04 pC from refp a phase at the four
       corners, where a short would draw about 15 pC
   * - R3
     - Threshold formula put parasitics in the ratio: 12 to 19 mV of systematic threshold error
     - medium
     - Bottom-plate charge redistribution with C1:C2 = 1:3 matched units; parasitics only attenuate
     - cmp_offset without mismatch: schematic -0.53 mV at tt; extracted +0.39 mV at tt, +11.3 mV
       at ss_cold (signoff sim, signoff/core.toml; the ss_cold case is in the design notes)
   * - R4
     - ota_pm's .ac had no defined operating point: PM and crossover of an amplifier in triode
     - medium
     - Bench-only 10 Mohm DC paths; no pm_deg unless the .op lies within 10 mV of the same
       network's transient
     - op_err_mv 3.7, 2.3, 2.3, 5.7 mV (ota_pm) and 3.6, 2.2, 1.8, 5.6 mV (ota_pm7) at tt,
       ss_hot, ss_cold, ff_cold (run D); pm_deg printed at every corner
   * - R5
     - SNDR budget did not reach 46 dB once every error was counted
     - medium
     - Every non-quantization error at most 1.1 mV rms, itemized
     - sndr_model row; 49.93 dB at ss_cold with its breakdown (signoff sim model). The OTA's noise
       is not yet in the model (signoff/pending)
   * - R6
     - A0 at the swing ends short of the residue budget with a plain folded cascode
     - medium
     - Long-L sources and cascodes, low branch current; A0 printed at +/-0.25 V a side
     - a0_min_db 66.9 dB at ss_hot, 70.8 to 72.4 elsewhere (run D); extracted 67.0 at ss_hot
   * - R7
     - CI time counted half the converter runs
     - low
     - Agreement folded into the conv bench; converter start-up within 10 periods
     - .ci/run prints its wall and CPU time; see V2
   * - R8
     - Transmission gates nearly off at mid-rail, ss_cold, 1.7 V: kilohms instead of about 90 ohm
     - high
     - Bootstrapped nfet_01v8_lvt switches where the channel follows the signal or sits at refp
     - ron: 54, 76, 52, 40 ohm at 0.9 V and 55, 78, 54, 41 ohm worst over the swing at tt, ss_hot,
       ss_cold, ff_cold (make records)
   * - R9
     - Start-up figure passed a reference that never starts
     - medium
     - settle_us printed only if the final current is within 5% of the .op current and the
       start-up branch carries under 1% of it
     - startup row at every corner; a copy with the injector disabled prints no figure (design
       notes, bias block)
   * - R10
     - cmp_delay measured on an output that may not move
     - medium
     - Trip point found first, each polarity forced to the opposite state, no figure without a
       crossing inside lat
     - cmp_delay row; the planted 100x tail fault gives no figure and is caught; the 10x fault
       still decides in about 1 ns and is a listed miss (signoff/pending)
   * - R11
     - 40 MS/s figure built from 25 MS/s numbers; one dclk edge cannot capture both code groups
     - low
     - 40 MS/s settling and decisions from benches at the 40 MS/s clock; odd and even codes on
       opposite dclk edges
     - sndr_model_40 (stretch) 49.93 dB at ss_cold (signoff sim model); logic bench at both rates
   * - S1
     - The first stage is never drawn as one core, so LVS of the blocks alone cannot see the joins
       between them
     - high
     - layout/core.py draws ota, mdac, cmp and stage; signoff/core.toml checks DRC, LVS and
       extraction
     - ota, mdac, cmp, stage and the sampling switch: DRC clean, LVS match (signoff/core.toml,
       run H); the extracted stage's residue 0.32, 1.00, 1.93, 0.36 mV at tt, ss_hot, ss_cold, ff_cold (row
       core_residue, run H); the whole converter on the extraction (run G) failed at ff_cold and
       ss_cold and stays open (signoff/pending: extracted_converter)
   * - S2
     - The residue bench never gave the OTA the short settling time of a late decision
     - medium
     - The bench finds both comparators' own trip points in each run and puts levels 2 mV either
       side of each into the staircase
     - residue: err_mv 0.05, 0.15, 0.39, 0.07 mV at tt, ss_hot, ss_cold, ff_cold without mismatch
       (signoff sim), trip points found in every run
   * - S3
     - Stage 7's OTA had under half the benched load
     - medium
     - Nine 75 fF units a side on stage 7's output; bench ota_pm7 with stage 7's own load
     - ota_pm_stage7 row: pm_deg 78.9, 86.8, 85.2, 75.2 deg at tt, ss_hot, ss_cold, ff_cold
       (run D)
   * - V1
     - Bootstrapped switch devices beyond the 1.8 V devices' 1.95 V operating range on their
       edges
     - high
     - MNG1 gated by t above MNG2 (gate vdd) and MNG3 (psb), so the discharge of g is shared
       by two devices; the head-start node m held at vdd by MPK; MPG's gate switched from m, so
       MPG connects only after the head start and x no longer dips below vss
     - bsw_stress row: vmax_v 1.844, 1.743, 1.752, 1.941 V at tt, ss_hot, ss_cold, ff_cold on the schematic (run H)
       and 1.848, 1.758, 1.762, 1.941 V on the extraction (run G), none over 1.95 V, after the
       drawn MDAC's selects were moved apart from their complements and m was given a gate
       capacitor (MCM); at the crossing ss, 1.9 V, -20 C 1.9497 V on the schematic and 1.968 V
       for 0.16 ns on the extraction, a listed miss (signoff/pending: bsw_stress_crossing)
   * - V2
     - The simulation-time budget could not close: a 2-core machine needed over 135 minutes
     - medium
     - Repeated mirror units as one kit device with m; 1 ns step ceiling and trtol 15; pulse
       phases in place of the clock generator in block benches; records without rows moved to
       make targets
     - Converter transient 1735 s against 2490 s by hand on the same loaded machine, 95 of 100
       codes equal (design notes); residue 1 min 40 s at tt against 3 min 36 s. Run D took 3298 s wall (the converter at ff_cold
       ran into the bench's 45-minute limit, now 60) and 248 core-minutes on 8 cores: over the
       180 core-minute budget. Run E took 294.5 core-minutes. A second round of simulator
       settings and a shorter start-up gained nothing that could be taken (design notes,
       Simulation time); the kit's per-device cost holds the converter at about 1160 s a corner
       alone. Run G, the converter on the extraction, took 3329 s and 300.9 core-minutes; run H
       4738 s and 382.2 core-minutes (signoff/pending: ci_time)
   * - V3
     - The inter-stage wire estimate was lost from benches that build stages directly
     - medium
     - ip/link.spice, instantiated by the converter and by residue, ota_pm, ota_pm7, stage_r2 and
       the model's characterization
     - The benches' netlists; ota_pm figures unchanged by the move (81.0 deg at tt)
   * - V4
     - Stage 7's stability not shown, and the operating-point check had no margin (13.4 mV at
       ff_cold in ota_pm7)
     - high
     - Cr leaves the outputs on the early amplification phase, before the stage's switches kick
       the output common mode (new OTA ports cmc, cmcb)
     - op_err_mv at most 5.7 mV, ff_cold (run D; 1.96 mV before the 48/48 um top-plate short
       of the ss_cold lag fix); stage output common mode within 6.5 to 10.7 mV of 0.9 V without
       mismatch (cm_mv, signoff sim), up to 27.5 mV over the 40 mismatch runs (run D);
       ota_pm_stage7: pm_deg 78.9, 86.8, 85.2, 75.2 deg (run D)
   * - V5
     - The model's comparator offsets had no source at the slow corners
     - medium
     - The model bench runs 24 comparators under seeded mismatch at its corner and draws every
       threshold from that sigma; its noise comes from .noise decks of the sampling network and
       the OTA network (stage 7 its own)
     - sndr_model 49.84, 49.89 dB at ss_hot, ss_cold, with the sigma and the largest drawn offset
       printed beside it (run H); the breakdown shows the thresholds alone at the quantization
       figure
