* bias: self-biased current reference, seven 10 uA sink outputs, and vcmi
* (architecture, Blocks: Bias; design review R9). Ports: ib1..ib7 vcmi vdd vss
*
* Reference: beta multiplier (MN1 : MN2 = 1 : 4, MN1 and MN2 in weak-to-moderate inversion)
* whose resistor is MR, an nfet in deep triode with its gate at vdd (about 50 mV across it).
* In weak inversion VR = n*UT*ln(4); MR's conductance is mu*Cox*(W/L)*(vdd-Vt), so the current
* goes as sqrt(1/T)*(vdd-Vt): the temperature falls of mobility and Vt partly cancel.
* PMOS mirror MP1/MP2 (1:1, L = 2 um against supply sensitivity).
* Start-up: MS2 (weak, always-on pfet) pulls xs high while no current flows; MS1 then pulls the
* PMOS gate pg low and current starts; MS3 (a copy of an MN1 unit) pulls xs to a few tens of mV
* once the reference runs, so MS1 is off (its VGS is a few tens of mV: leakage only).
* Outputs: MP3 copies the 10 uA into the diode MNO; MO1..MO7 mirror it 1:1 (L = 4 um for
* output resistance; Vov about 0.2 V, compliance from about 0.3 V up to vdd).
* vcmi: the replica level vr = VGS of an nfet diode (MR1, W/L = 0.75) at the reference current;
* the reference current rises where Vt rises (ss, cold) so the two drifts partly cancel.
* MR2 stacks the follower's VGS on top (vg); six follower units MF (copies of MR2) with six sink
* units MK (copies of MR1) at 6x the current reproduce vr at vcmi, independent of vdd.
* Output impedance about 1/(gm+gmb) of the follower at 60 uA: about 0.66 kohm at tt and
* 0.92 kohm at ss_hot at low frequency; decoupled by four 30 x 30 um MIM units (about 7.5 pF),
* so a 100 fC draw dips vcmi about 14 mV and it recovers with a time constant of about 5 ns.
.subckt bias ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcmi vdd vss
* --- beta multiplier, 10 uA a branch ---
XMN1a ng ng vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; MN1 unit 1 of 2: W/L = 40 total, weak-moderate inversion at 10 uA
XMN1b ng ng vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; MN1 unit 2 of 2
XMN2a pg ng ns vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; MN2 unit 1 of 8: K = 4 against MN1, sets VR = n*UT*ln(K)
XMN2b pg ng ns vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; MN2 unit 2 of 8
XMN2c pg ng ns vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; MN2 unit 3 of 8
XMN2d pg ng ns vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; MN2 unit 4 of 8
XMN2e pg ng ns vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; MN2 unit 5 of 8
XMN2f pg ng ns vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; MN2 unit 6 of 8
XMN2g pg ng ns vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; MN2 unit 7 of 8
XMN2h pg ng ns vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; MN2 unit 8 of 8
XMR ns vdd vss vss sky130_fd_pr__nfet_01v8 W=1 L=1.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; triode resistor, about 5 kohm at tt (gate at vdd, VDS about 50 mV): sets 10 uA
XMP1 ng pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; mirror to MN1: long L for supply rejection; W/L = 10 keeps Vsd,sat near 0.2 V (headroom of MP4 at 1.7 V)
XMP2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; diode, MN2 branch
* --- start-up (off once the reference runs) ---
XMS2 xs vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; weak pull-up, about 0.7 uA at tt: always on, minimum W, long L (L=20 has no valid ss model)
XMS3 xs ng vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; copy of an MN1 unit: sinks about 5 uA, holds xs near vss when running
XMS1 pg xs vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; start-up injector: pulls pg low only while xs is high
* --- output mirror: 10 uA sinks ---
XMP3 nb pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; copy of MP1 into the output diode
XMNO nb nb vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; output diode: W/L = 2, Vov about 0.2 V at 10 uA, L = 4 for rout
XMO1 ib1 nb vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 1:1 copy of MNO, sinks 10 uA from an OTA's ib pin
XMO2 ib2 nb vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 1:1 copy of MNO
XMO3 ib3 nb vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 1:1 copy of MNO
XMO4 ib4 nb vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 1:1 copy of MNO
XMO5 ib5 nb vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 1:1 copy of MNO
XMO6 ib6 nb vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 1:1 copy of MNO
XMO7 ib7 nb vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 1:1 copy of MNO
* --- vcmi: replica level and an nfet source follower ---
XMP4 vg pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; copy of MP1: 10 uA into the replica stack
XMR2 vg vg vr vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; replica of the follower unit (lvt, weak inversion: small VGS, headroom at 1.7 V)
XMR1 vr vr vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; sets the level: VGS of W/L = 0.75 at the reference current, about 0.9 V; the reference current's corner drift offsets Vt's
XMF1 vdd vg vcmi vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; follower unit 1 of 6 (copy of MR2): 60 uA in all, output about 1/(gm+gmb)
XMF2 vdd vg vcmi vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; follower unit 2 of 6
XMF3 vdd vg vcmi vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; follower unit 3 of 6
XMF4 vdd vg vcmi vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; follower unit 4 of 6
XMF5 vdd vg vcmi vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; follower unit 5 of 6
XMF6 vdd vg vcmi vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; follower unit 6 of 6
XMK1 vcmi vr vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; sink unit 1 of 6 (copy of MR1 at the same VDS): 60 uA, so vcmi equals vr
XMK2 vcmi vr vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; sink unit 2 of 6
XMK3 vcmi vr vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; sink unit 3 of 6
XMK4 vcmi vr vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; sink unit 4 of 6
XMK5 vcmi vr vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; sink unit 5 of 6
XMK6 vcmi vr vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; sink unit 6 of 6
XCV1 vcmi vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30   ; decoupling unit 1 of 4, about 1.9 pF each
XCV2 vcmi vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30   ; decoupling unit 2 of 4, about 1.9 pF each
XCV3 vcmi vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30   ; decoupling unit 3 of 4, about 1.9 pF each
XCV4 vcmi vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30   ; decoupling unit 4 of 4, about 1.9 pF each
.ends bias
