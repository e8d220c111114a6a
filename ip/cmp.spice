*------------------------------------------------------------------------------
* cmp.spice  Dynamic comparator with capacitive threshold
*------------------------------------------------------------------------------
* The trip point is v(inp) - v(inn) = (v(thp) - v(thn)) C1/(C1 + C2), which is Vref/4 = 125 mV
* for thp = refp and thn = refn. Top-plate parasitics scale the difference but do not move the
* trip point. q is high when v(inp) - v(inn) lies above the trip point.

*---- transmission gate -------------------------------------------------------
* minimum L: least on-resistance per gate charge
* lvt n-device: a plain nfet_01v8 is near threshold at 0.9 V at ss_cold, 1.7 V
.subckt cmp_tg a b c cb vdd vss wn=1 wp=1
XMN a c  b vss sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP a cb b vdd sky130_fd_pr__pfet_01v8     W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends cmp_tg

.subckt cmp inp inn thp thn vcmi ps psb pse pseb pa pab lat q qb done vdd vss

*---- threshold capacitors ----------------------------------------------------
* 25 fF units (3.54 um with the model's 0.15 um), one instance each so that every unit draws its
* own mismatch
* C1, p side
XC1P  tp b1p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
* C2, p side
XC2P1 tp b2p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XC2P2 tp b2p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XC2P3 tp b2p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
* C1, n side
XC1N  tn b1n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
* C2, n side
XC2N1 tn b2n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XC2N2 tn b2n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XC2N3 tn b2n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39

*---- sampling switches (ps) --------------------------------------------------
* 4/4 um: 20 kohm at ss_cold near 1.0 V, settled to microvolts within the phase
XS1P inp b1p ps psb vdd vss cmp_tg wn=4 wp=4
XS2P inp b2p ps psb vdd vss cmp_tg wn=4 wp=4
XS1N inn b1n ps psb vdd vss cmp_tg wn=4 wp=4
XS2N inn b2n ps psb vdd vss cmp_tg wn=4 wp=4

*---- top-plate switches (pse) ------------------------------------------------
* pse opens first, so the held charge is set by these switches alone
* 4/4 um: kickback below 0.1 mV within pse
XTP tp vcmi pse pseb vdd vss cmp_tg wn=4 wp=4
XTN tn vcmi pse pseb vdd vss cmp_tg wn=4 wp=4

*---- threshold switches (pa) -------------------------------------------------
* The redistribution must settle in the 0.5 ns between pa and lat, which needs 5 kohm or less
* at ss_cold.
* C1 2/12 um: the same resistance at 0.65 V and 1.15 V, so the latch's kickback divides alike
XT1P b1p thp  pa pab vdd vss cmp_tg wn=2 wp=12
XT1N b1n thn  pa pab vdd vss cmp_tg wn=2 wp=12
* C2 8/8 um: 4.6 kohm at 0.9 V, ss_cold
XT2P b2p vcmi pa pab vdd vss cmp_tg wn=8 wp=8
XT2N b2n vcmi pa pab vdd vss cmp_tg wn=8 wp=8

*---- StrongARM latch ---------------------------------------------------------
* fires on lat rising, resets while low
* tail: 0.68 ns at 2 mV overdrive, ss_cold
XM0  tail lat vss  vss sky130_fd_pr__nfet_01v8     W=4.2 L=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
* input pair: 7 mV sigma
XM1  x1   tp  tail vss sky130_fd_pr__nfet_01v8_lvt W=4   L=0.3  ad=1.16  as=1.16  pd=8.58 ps=8.58
XM2  x2   tn  tail vss sky130_fd_pr__nfet_01v8_lvt W=4   L=0.3  ad=1.16  as=1.16  pd=8.58 ps=8.58
* cross-coupled nMOS
XM3  o1   o2  x1   vss sky130_fd_pr__nfet_01v8     W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM4  o2   o1  x2   vss sky130_fd_pr__nfet_01v8     W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
* cross-coupled pMOS
XM5  o1   o2  vdd  vdd sky130_fd_pr__pfet_01v8     W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM6  o2   o1  vdd  vdd sky130_fd_pr__pfet_01v8     W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
* reset, small for a light load
XM7  o1   lat vdd  vdd sky130_fd_pr__pfet_01v8     W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM8  o2   lat vdd  vdd sky130_fd_pr__pfet_01v8     W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM9  x1   lat vdd  vdd sky130_fd_pr__pfet_01v8     W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10 x2   lat vdd  vdd sky130_fd_pr__pfet_01v8     W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

*---- output logic ------------------------------------------------------------
* o1 and o2 each drive one inverter and nothing else, so the held state cannot load them
* unequally (a state-dependent load is hysteresis).
XI1   o1 vss vss vdd vdd r        sky130_fd_sc_hd__inv_1
XI2   o2 vss vss vdd vdd s        sky130_fd_sc_hd__inv_1
* SR latch: s sets q, r sets qb
XSRQ  r  qb  vss vss vdd vdd q    sky130_fd_sc_hd__nor2_1
XSRQB s  q   vss vss vdd vdd qb   sky130_fd_sc_hd__nor2_1
* done: one StrongARM output has fallen
XDONE r  s   vss vss vdd vdd done sky130_fd_sc_hd__or2_1
.ends cmp
