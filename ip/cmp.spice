* bilby-range: dynamic latched comparator with capacitive threshold (architecture, Blocks:
* Comparator; Timing; design review R1, R3, R10)
*
* Threshold network, per side (p side shown; the n side is its mirror with inn, thn):
*   C1 = one 25 fF MIM unit, C2 = three 25 fF units, each unit its own instance (own mismatch draw).
*   Top plates tp (p side) / tn (n side) drive the StrongARM input pair. Bottom plates b1p (C1) and
*   b2p (C2).
*   ps (sampling): b1p and b2p follow inp; tp sits at vcmi through the pse switch, which opens first
*     (pse falls >= 0.3 ns before ps), so the held charge is set by the top-plate switch alone
*     (bottom-plate sampling).
*   pa (amplification phase of the stage): b1p moves to thp, b2p to vcmi. With the top plates
*     floating, charge conservation gives
*       v(tp) - v(tn) = [C1 (v(thp) - v(thn)) - (C1 + C2) (v(inp) - v(inn))] / (C1 + C2 + Cpar)
*     which crosses zero at v(inp) - v(inn) = (v(thp) - v(thn)) * C1/(C1 + C2) = Vref/4 = 125 mV
*     for thp = refp, thn = refn. Cpar (input-pair gates, switch junctions) only scales the
*     difference (design review R3), it does not move the trip point.
*   lat rises about 0.5 ns after pa (l1/l2 of the clock generator), once the redistribution has
*     settled (design review R1); the StrongARM resets while lat is low.
*   Sign: tp above tn means the input is BELOW the trip point; the input device on tp then pulls
*     o1 low, which sets qb through r. The device on tn pulls o2 low when the input is ABOVE the
*     trip point, which sets q through s. So q = 1 means v(inp) - v(inn) > trip point.
*   o1 and o2 each drive one kit inverter (r = not o1, s = not o2), so both see the same load in
*     either held state. done = OR(r, s): high once one StrongARM output has fallen (resolved),
*     low in reset. An SR latch of two kit nor2 (s sets q, r sets qb) holds q/qb from one decision
*     to the next (a full period).
*
* Transmission gates use nfet_01v8_lvt n-devices (design review R8): at ss_cold, 1.7 V, a plain
* nfet_01v8 is near threshold with the channel at 0.9 V.
*
* Power: 2.2 uW at tt, 25 MHz (cmp_delay's power_uw: the comparator's supply pin, mean over four
* decisions); the switch gates and lat are charged by the clock drivers, counted there.
*
* MIM units: W = L = 3.39 um drawn; the model adds 0.15 um to each side, 3.54 x 3.54 um = 12.5 um2
* at 2 fF/um2 = 25 fF. Unit mismatch sigma 0.47%/sqrt(12.5) = 0.13%, far below the 5 mV
* capacitor-ratio budget (architecture, Budgets: comparator threshold).

* Transmission gate for the comparator: a--b closed while c is high (cb its complement).
* L = 0.15 um (minimum): least on-resistance per gate charge.
.subckt cmp_tg a b c cb vdd vss wn=1 wp=1
XMN a c b vss sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP a cb b vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends cmp_tg

.subckt cmp inp inn thp thn vcmi ps psb pse pseb pa pab lat q qb done vdd vss

* --- threshold capacitors: 25 fF units, c0 = top plate (latch input), c1 = bottom plate ---
* C1, p side (one unit)
XC1P tp b1p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
* C2, p side (three units)
XC2P1 tp b2p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XC2P2 tp b2p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XC2P3 tp b2p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
* C1, n side
XC1N tn b1n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
* C2, n side
XC2N1 tn b2n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XC2N2 tn b2n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XC2N3 tn b2n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39

* --- sampling switches (ps): bottom plates follow the input ---
* 4/4 um: at ss_cold, 1.7 V, a transmission gate is worst with the channel near 1.0 V, where both
* devices are close to threshold (about 80 kohm for 1/1 um, 20 kohm for 4/4 um); 20 kohm into
* 75 fF is 1.5 ns, so a 0.5 V step from the previous threshold phase settles to microvolts in
* the 19 ns phase and the bottom plates follow the previous OTA's settling output closely
XS1P inp b1p ps psb vdd vss cmp_tg wn=4 wp=4
XS2P inp b2p ps psb vdd vss cmp_tg wn=4 wp=4
XS1N inn b1n ps psb vdd vss cmp_tg wn=4 wp=4
XS2N inn b2n ps psb vdd vss cmp_tg wn=4 wp=4

* --- top-plate switches (pse, opened first): top plates to vcmi while sampling ---
* 4/4 um: about 9 kohm at 0.9 V at ss_cold into 100 fF, 1 ns; the previous decision's kickback
* (up to 0.1 V between the top plates) must fall below 0.1 mV within the 18.5 ns of pse
* (7 time constants). 0.42/0.42 um left 30 mV after a period at ss_cold (a 90 kohm switch).
XTP tp vcmi pse pseb vdd vss cmp_tg wn=4 wp=4
XTN tn vcmi pse pseb vdd vss cmp_tg wn=4 wp=4

* --- threshold switches (pa): C1 to thp/thn, C2 to vcmi ---
* The redistribution must settle in the 0.5 ns between pa and lat. Each bottom plate sees its
* unit(s) in series with the rest of the top plate, about 20 fF; a time constant of 0.1 ns or
* less needs 5 kohm or less at ss_cold.
* C1 2/12 um: thp/thn is 0.65 V on one side (the n-device conducts) and 1.15 V on the other
* (only the p-device does); 2/12 gives both sides about the same resistance (about 1.2 and 1.5
* kohm at ss_cold, scaled from a 1/1 um gate's 2.3 and 18.5 kohm), so the latch's common-mode kickback onto the floating top plates divides alike on
* both sides and does not turn into a differential error (2/6 um left -2.3 mV at tt, -6 mV at
* ss_cold; 2/12 um: -0.5, -0.3 mV)
XT1P b1p thp pa pab vdd vss cmp_tg wn=2 wp=12
XT1N b1n thn pa pab vdd vss cmp_tg wn=2 wp=12
* C2 8/8 um: to vcmi at 0.9 V, the gate's worst region (37 kohm for 1/1 um at ss_cold): 4.6 kohm.
* Clock load of the four threshold gates: 20 um of n-gate on pa, 40 um of p-gate on pab
XT2P b2p vcmi pa pab vdd vss cmp_tg wn=8 wp=8
XT2N b2n vcmi pa pab vdd vss cmp_tg wn=8 wp=8

* --- StrongARM latch: fires on lat rising, resets (all four nodes to vdd) while lat is low ---
* tail: nfet_01v8 4.2/0.15, gate at lat (full vdd): sets the integration current; the decision at
* 2 mV overdrive takes 0.58 ns at ss_hot and 0.68 ns at ss_cold (cmp_delay, row limit 3 ns). The
* latch nodes carry only a few fF, so the speed depends weakly on the tail: 0.42 um still gives
* about 1 ns (a trial with W = 0.42 um: 0.99 ns at ss_hot, 1.00 ns at ss_cold)
XM0 tail lat vss vss sky130_fd_pr__nfet_01v8 W=4.2 L=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
* input pair: nfet_01v8_lvt 4/0.3 at 0.9 V common mode; area 1.2 um2 keeps the pair's Vt mismatch
* (5.5 mV um per device) near 7 mV sigma for the pair, inside the 30 mV (3 sigma) pair-and-latch
* budget; the whole threshold error measured 9.65 mV sigma over 30 samples at tt (cmp_offset)
XM1 x1 tp tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 x2 tn tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled nMOS 1/0.15: regeneration; mismatch divided by the pair's integration gain
XM3 o1 o2 x1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 o2 o1 x2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled pMOS 1/0.15: pulls the winning output back to vdd
XM5 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset pMOS 0.5/0.15: precharge o1, o2, x1, x2 to vdd within the ~20 ns reset phase; small to
* add little capacitance to the regenerating nodes
XM7 o1 lat vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM8 o2 lat vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM9 x1 lat vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10 x2 lat vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* --- output logic (kit cells, minimum drive) ---
* o1 and o2 see one inverter input each and nothing else: equal loads whatever the held state,
* so the SR latch's state cannot unbalance the StrongARM (a state-dependent load is an offset
* that flips with q, i.e. hysteresis)
XI1 o1 vss vss vdd vdd r sky130_fd_sc_hd__inv_1
XI2 o2 vss vss vdd vdd s sky130_fd_sc_hd__inv_1
* SR latch of two nor2 (inputs active high): s (input above trip) sets q, r (below) sets qb
XSRQ r qb vss vss vdd vdd q sky130_fd_sc_hd__nor2_1
XSRQB s q vss vss vdd vdd qb sky130_fd_sc_hd__nor2_1
* done: one StrongARM output has fallen
XDONE r s vss vss vdd vdd done sky130_fd_sc_hd__or2_1
.ends cmp
