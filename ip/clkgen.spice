* clkgen: non-overlapping two-phase clock generator with early phases, complements,
* comparator latch clocks and a logic clock (architecture, Blocks: Clock generator; Timing).
* Kit cells, and hand-drawn output drivers. Ports: clk p1 p1b p1e p1eb p2 p2b p2e p2eb l1 l2 dclk vdd vss
*
* Structure, phase 1 (phase 2 is the mirror image on the inverted clock):
*   n1  = NAND3(ck, p2b, not p2)       active low; waits for p2 AND p2b at their loads, so the
*                                      gap is measured at the driven nets, not inside the cell
*   n1d = n1 through a delay cell      sets the early-phase lead (p1e falls before p1)
*   a1  = NAND2(n1, n1d)               p1 internal: rises with n1's fall, falls after n1d's rise
*   e1  = NAND2(n1, vdd)               p1e internal: a NAND like a1, so p1e and p1 rise together
*   every output = DRV(x): three hand-drawn inverters (three inversions, taper 4),
*   the true output fed through one clkinv_4 more than its complement.
* Loads it is sized for: 1.0 pF on each of p1 p1b p1e p1eb p2 p2b p2e p2eb (seven stages),
* 0.2 pF on l1 and l2 (eight comparators), 0.05 pF on dclk.

* Three-inversion phase driver into 1 pF, taper about 4 a stage, hand-drawn rather than kit
* clkinv cells: the same widths as clkinv_4 -> clkinv_16 -> 4 x clkinv_16 (n 1.68, 8.4, 33.6 um),
* each stage one device a polarity. A clkinv_16 is 40 single-finger devices, and the eight kit
* drivers made 1,700 of the converter's 4,000 devices and most of its simulation time. Each device
* is one finger in the schematic: several multi-finger forms (fingers of 0.42, 0.84 or 1.0 um, nf > 1)
* stop ngspice on the kit's BSIM4 parameter check at some corners.
* pfet_01v8 (not the kit cells' hvt) at 2.4 times the n width for equal edges.
.subckt clkgen_drv a y vdd vss
* stage 1: n 1.68 um, p 4 um
XN1 d1 a vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP1 d1 a vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stage 2: n 8.4 um, p 20 um
XN2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 W=8.4 L=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
XP2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* stage 3: n 33.6 um, p 80 um: 1 pF in about 0.2 ns
XN3 y d2 vss vss sky130_fd_pr__nfet_01v8 W=33.6 L=0.15 ad=9.744 as=9.744 pd=67.78 ps=67.78
XP3 y d2 vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6
.ends clkgen_drv

* Latch-clock buffer into 0.2 pF: two hand-drawn inverters with the drive of a clkbuf_16 (n 6.7 um
* at the output) in 4 devices instead of its 40.
.subckt clkgen_lbuf a y vdd vss
XN1 d1 a vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP1 d1 a vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 y d1 vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XP2 y d1 vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends clkgen_lbuf

.subckt clkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb l1 l2 dclk vdd vss
* input buffering: ck true, ckb inverted (one stage of skew between phases is harmless: 19 ns)
Xin  clk vss vss vdd vdd ck  sky130_fd_sc_hd__clkbuf_2
Xinb clk vss vss vdd vdd ckb sky130_fd_sc_hd__clkinv_2
* logic clock: buffered clk into 0.05 pF
Xdclk ck vss vss vdd vdd dclk sky130_fd_sc_hd__clkbuf_4

* ---- phase 1 core ----
* feedback from phase 2's driven nets: both gate polarities of the TGs must be off
Xf1  p2 vss vss vdd vdd p2n sky130_fd_sc_hd__inv_1
Xn1  ck p2b p2n vss vss vdd vdd n1 sky130_fd_sc_hd__nand3_1
* early-phase lead: two delay cells, about 0.65 ns at tt, 0.45 ns at ff_cold (>= 0.3 ns lead
* after the drivers); cells whose long hvt pfets have no valid ss model (dlygate4sd3) are avoided
Xd1a n1 vss vss vdd vdd n1m sky130_fd_sc_hd__clkdlybuf4s50_1
Xd1  n1m vss vss vdd vdd n1d sky130_fd_sc_hd__clkdlybuf4s25_1
Xa1  n1 n1d vss vss vdd vdd a1 sky130_fd_sc_hd__nand2_2
Xe1  n1 vdd vss vss vdd vdd e1 sky130_fd_sc_hd__nand2_2
* true outputs take one extra clkinv_4 (fanout 1, fast: the true/complement skew is its delay)
* before the common driver; nand2_2 drives both
Xa1i a1 vss vss vdd vdd a1x sky130_fd_sc_hd__clkinv_4
Xe1i e1 vss vss vdd vdd e1x sky130_fd_sc_hd__clkinv_4
Xp1   a1x p1   vdd vss clkgen_drv
Xp1b  a1  p1b  vdd vss clkgen_drv
Xp1e  e1x p1e  vdd vss clkgen_drv
Xp1eb e1  p1eb vdd vss clkgen_drv

* ---- phase 2 core ----
Xf2  p1 vss vss vdd vdd p1n sky130_fd_sc_hd__inv_1
Xn2  ckb p1b p1n vss vss vdd vdd n2 sky130_fd_sc_hd__nand3_1
Xd2a n2 vss vss vdd vdd n2m sky130_fd_sc_hd__clkdlybuf4s50_1
Xd2  n2m vss vss vdd vdd n2d sky130_fd_sc_hd__clkdlybuf4s25_1
Xa2  n2 n2d vss vss vdd vdd a2 sky130_fd_sc_hd__nand2_2
Xe2  n2 vdd vss vss vdd vdd e2 sky130_fd_sc_hd__nand2_2
Xa2i a2 vss vss vdd vdd a2x sky130_fd_sc_hd__clkinv_4
Xe2i e2 vss vss vdd vdd e2x sky130_fd_sc_hd__clkinv_4
Xp2   a2x p2   vdd vss clkgen_drv
Xp2b  a2  p2b  vdd vss clkgen_drv
Xp2e  e2x p2e  vdd vss clkgen_drv
Xp2eb e2  p2eb vdd vss clkgen_drv

* ---- comparator latch clocks: l1 = p2 delayed, l2 = p1 delayed (about 0.5 ns) ----
* taken from the driven p2/p1 nets, so the delay counts from the phase edge the stages see;
* clkdlybuf4s50 (about 0.4 ns at tt) and a hand-drawn buffer for a sharp edge into 0.2 pF
Xl1d p2 vss vss vdd vdd l1d sky130_fd_sc_hd__clkdlybuf4s50_1
Xl1  l1d l1 vdd vss clkgen_lbuf
Xl2d p1 vss vss vdd vdd l2d sky130_fd_sc_hd__clkdlybuf4s50_1
Xl2  l2d l2 vdd vss clkgen_lbuf
.ends clkgen
