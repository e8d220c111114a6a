*------------------------------------------------------------------------------
* bias.spice  Beta-multiplier reference, OTA bias currents, vcmi
*------------------------------------------------------------------------------

.subckt bias ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcmi vdd vss

*---- beta multiplier ---------------------------------------------------------
* Repeated units are one kit device with m and mult: exact current ratio, mismatch scaled to the
* group's area.
* MN1: weak-moderate inversion at 10 uA
XMN1  ng  ng  vss vss sky130_fd_pr__nfet_01v8 W=20 L=1    nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 m=2 mult=2
* MN2: K = 4 against MN1 sets VR = n UT ln(K)
XMN2  pg  ng  ns  vss sky130_fd_pr__nfet_01v8 W=20 L=1    nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 m=8 mult=8
* triode resistor, about 5 kohm at tt: sets 10 uA
XMR   ns  vdd vss vss sky130_fd_pr__nfet_01v8 W=1  L=1.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
* long L for supply rejection; Vsd,sat near 0.2 V leaves MP4 headroom at 1.7 V
XMP1  ng  pg  vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2    nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58
XMP2  pg  pg  vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2    nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58

*---- start-up ----------------------------------------------------------------
* weak pull-up, about 0.7 uA at tt (L = 20 has no valid ss model)
XMS2  xs  vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of an MN1 unit: holds xs near vss once running
XMS3  xs  ng  vss vss sky130_fd_pr__nfet_01v8 W=20   L=1  nf=1 ad=5.8    as=5.8    pd=40.58 ps=40.58
* injector: pulls pg low only while xs is high
XMS1  pg  xs  vss vss sky130_fd_pr__nfet_01v8 W=1    L=0.5 nf=1 ad=0.29  as=0.29   pd=2.58 ps=2.58

*---- OTA bias outputs --------------------------------------------------------
XMP3  nb  pg  vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58
* output diode: Vov about 0.2 V at 10 uA, L = 4 for rout
XMNO  nb  nb  vss vss sky130_fd_pr__nfet_01v8 W=8  L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1:1 copies, each sinks 10 uA from one OTA's ib pin
XMO1  ib1 nb  vss vss sky130_fd_pr__nfet_01v8 W=8  L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO2  ib2 nb  vss vss sky130_fd_pr__nfet_01v8 W=8  L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO3  ib3 nb  vss vss sky130_fd_pr__nfet_01v8 W=8  L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO4  ib4 nb  vss vss sky130_fd_pr__nfet_01v8 W=8  L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO5  ib5 nb  vss vss sky130_fd_pr__nfet_01v8 W=8  L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO6  ib6 nb  vss vss sky130_fd_pr__nfet_01v8 W=8  L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO7  ib7 nb  vss vss sky130_fd_pr__nfet_01v8 W=8  L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

*---- vcmi --------------------------------------------------------------------
* copy of MP1: 10 uA into the replica stack
XMP4  vg   pg  vdd  vdd sky130_fd_pr__pfet_01v8     W=20  L=2   nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58
* replica of a follower unit, weak inversion for headroom at 1.7 V
XMR2  vg   vg  vr   vss sky130_fd_pr__nfet_01v8_lvt W=20  L=0.5 nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58
* level: VGS of W/L = 0.75 at the reference current, about 0.9 V
XMR1  vr   vr  vss  vss sky130_fd_pr__nfet_01v8     W=1.5 L=2   nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58
* follower: 6 replica units, 60 uA
XMF   vdd  vg  vcmi vss sky130_fd_pr__nfet_01v8_lvt W=20  L=0.5 nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 m=6 mult=6
* sink: 6 copies of MR1 at the same VDS, so vcmi equals vr
XMK   vcmi vr  vss  vss sky130_fd_pr__nfet_01v8     W=1.5 L=2   nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58  m=6 mult=6
* decoupling, about 1.9 pF a unit
XCV1  vcmi vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV2  vcmi vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV3  vcmi vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV4  vcmi vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends bias
