*------------------------------------------------------------------------------
* clkgen.spice  Two-phase non-overlapping clock generator
*------------------------------------------------------------------------------
* Sized for 1.0 pF on each of p1 p1b p1e p1eb p2 p2b p2e p2eb (seven stages), 0.2 pF on l1 and
* l2 (eight comparators) and 0.05 pF on dclk.

*---- phase driver ------------------------------------------------------------
* Three inversions into 1 pF, taper about 4, the widths of clkinv_4, clkinv_16 and 4 x clkinv_16
* drawn by hand. Keep every device a single finger: several multi-finger forms stop ngspice on the
* kit's BSIM4 parameter check at some corners.
* pfet 2.4 times n: equal edges
.subckt clkgen_drv a y vdd vss
* stage 1: n 1.68 um, p 4 um
XN1 d1 a  vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XP1 d1 a  vdd vdd sky130_fd_pr__pfet_01v8 W=4    L=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
* stage 2: n 8.4 um, p 20 um
XN2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 W=8.4  L=0.15 ad=2.436  as=2.436  pd=17.38 ps=17.38
XP2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=20   L=0.15 ad=5.8    as=5.8    pd=40.58 ps=40.58
* stage 3: 1 pF in about 0.2 ns
XN3 y  d2 vss vss sky130_fd_pr__nfet_01v8 W=33.6 L=0.15 ad=9.744  as=9.744  pd=67.78 ps=67.78
XP3 y  d2 vdd vdd sky130_fd_pr__pfet_01v8 W=80   L=0.15 ad=23.2   as=23.2   pd=160.6 ps=160.6
.ends clkgen_drv

*---- latch-clock buffer ------------------------------------------------------
* clkbuf_16 drive in 4 devices
.subckt clkgen_lbuf a y vdd vss
XN1 d1 a  vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XP1 d1 a  vdd vdd sky130_fd_pr__pfet_01v8 W=4    L=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XN2 y  d1 vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 ad=1.949  as=1.949  pd=14.02 ps=14.02
XP2 y  d1 vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=0.15 ad=4.64   as=4.64   pd=32.58 ps=32.58
.ends clkgen_lbuf

.subckt clkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb l1 l2 dclk vdd vss
*---- input buffers -----------------------------------------------------------
* ck and ckb, one stage of skew
Xin   clk vss vss vdd vdd ck   sky130_fd_sc_hd__clkbuf_2
Xinb  clk vss vss vdd vdd ckb  sky130_fd_sc_hd__clkinv_2
* logic clock into 0.05 pF
Xdclk ck  vss vss vdd vdd dclk sky130_fd_sc_hd__clkbuf_4

*---- phase 1 -----------------------------------------------------------------
* Feedback is taken from phase 2's driven nets: n1 waits for p2 and p2b at their loads, so both
* gate polarities of the transmission gates are off before p1 starts.
Xf1   p2  vss  vss vdd vdd p2n        sky130_fd_sc_hd__inv_1
Xn1   ck  p2b  p2n vss vss vdd vdd n1 sky130_fd_sc_hd__nand3_1
* Early-phase lead of about 0.65 ns at tt and 0.45 ns at ff_cold (0.3 ns or more after the
* drivers). dlygate4sd3 is avoided because its long hvt pfets have no valid ss model.
Xd1a  n1  vss  vss vdd vdd n1m        sky130_fd_sc_hd__clkdlybuf4s50_1
Xd1   n1m vss  vss vdd vdd n1d        sky130_fd_sc_hd__clkdlybuf4s25_1
* p1 and p1e, both nand2: rise together
Xa1   n1  n1d  vss vss vdd vdd a1     sky130_fd_sc_hd__nand2_2
Xe1   n1  vdd  vss vss vdd vdd e1     sky130_fd_sc_hd__nand2_2
* true outputs, one clkinv_4 more
Xa1i  a1  vss  vss vdd vdd a1x        sky130_fd_sc_hd__clkinv_4
Xe1i  e1  vss  vss vdd vdd e1x        sky130_fd_sc_hd__clkinv_4
* drivers
Xp1   a1x p1   vdd vss                clkgen_drv
Xp1b  a1  p1b  vdd vss                clkgen_drv
Xp1e  e1x p1e  vdd vss                clkgen_drv
Xp1eb e1  p1eb vdd vss                clkgen_drv

*---- phase 2 -----------------------------------------------------------------
* mirror of phase 1 on ckb
Xf2   p1  vss  vss vdd vdd p1n        sky130_fd_sc_hd__inv_1
Xn2   ckb p1b  p1n vss vss vdd vdd n2 sky130_fd_sc_hd__nand3_1
Xd2a  n2  vss  vss vdd vdd n2m        sky130_fd_sc_hd__clkdlybuf4s50_1
Xd2   n2m vss  vss vdd vdd n2d        sky130_fd_sc_hd__clkdlybuf4s25_1
Xa2   n2  n2d  vss vss vdd vdd a2     sky130_fd_sc_hd__nand2_2
Xe2   n2  vdd  vss vss vdd vdd e2     sky130_fd_sc_hd__nand2_2
Xa2i  a2  vss  vss vdd vdd a2x        sky130_fd_sc_hd__clkinv_4
Xe2i  e2  vss  vss vdd vdd e2x        sky130_fd_sc_hd__clkinv_4
Xp2   a2x p2   vdd vss                clkgen_drv
Xp2b  a2  p2b  vdd vss                clkgen_drv
Xp2e  e2x p2e  vdd vss                clkgen_drv
Xp2eb e2  p2eb vdd vss                clkgen_drv

*---- latch clocks ------------------------------------------------------------
* p2 and p1 delayed about 0.5 ns
Xl1d p2  vss vss vdd vdd l1d sky130_fd_sc_hd__clkdlybuf4s50_1
Xl1  l1d l1  vdd vss         clkgen_lbuf
Xl2d p1  vss vss vdd vdd l2d sky130_fd_sc_hd__clkdlybuf4s50_1
Xl2  l2d l2  vdd vss         clkgen_lbuf
.ends clkgen
