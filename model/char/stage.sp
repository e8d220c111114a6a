* bilby-range model characterization: stage transfer (gain, DAC step, settling)
*------------------------------------------------------------------------------
* stage.sp  Stage 1 and stage 7 transfer on their own loads
*------------------------------------------------------------------------------
* Stage 1 with bias and clock phases, loaded by stage 2 (whose output carries a third stage's
* input as a dummy), and beside it stage 7 on the same input through its own 100 ohm, loaded as
* in the converter core by the final comparator and the dummy units. 24 input levels evenly over
* +/-0.5 V after 10 periods of start-up. The clock period tper is set by model/char/char.py: the
* converter's (40 ns), the stretch rate's (25 ns), or a long one (160 ns) that lets the OTA settle
* fully, against which settling error is measured. Writes stage.dat for char.py (the residue
* bench's columns, and stage 7's o7p, o7n, s7c1, s7c0).

.include $ROOT/ip/ota.spice
.include $ROOT/ip/mdac.spice
.include $ROOT/ip/cmp.spice
.include $ROOT/ip/bias.spice
.include $ROOT/ip/stage.spice
.include $ROOT/ip/link.spice

.param tper=40n

Vsup vdd 0 {vdd}
Vgnd vss 0 0
Vsp sinp 0 pwl(
+ 0 0.9 {9.625*tper} 0.900000 {9.625*tper+0.2n} 0.660417 {10.625*tper} 0.660417
+ {10.625*tper+0.2n} 0.681250 {11.625*tper} 0.681250 {11.625*tper+0.2n} 0.702083
+ {12.625*tper} 0.702083 {12.625*tper+0.2n} 0.722917 {13.625*tper} 0.722917
+ {13.625*tper+0.2n} 0.743750 {14.625*tper} 0.743750 {14.625*tper+0.2n} 0.764583
+ {15.625*tper} 0.764583 {15.625*tper+0.2n} 0.785417 {16.625*tper} 0.785417
+ {16.625*tper+0.2n} 0.806250 {17.625*tper} 0.806250 {17.625*tper+0.2n} 0.827083
+ {18.625*tper} 0.827083 {18.625*tper+0.2n} 0.847917 {19.625*tper} 0.847917
+ {19.625*tper+0.2n} 0.868750 {20.625*tper} 0.868750 {20.625*tper+0.2n} 0.889583
+ {21.625*tper} 0.889583 {21.625*tper+0.2n} 0.910417 {22.625*tper} 0.910417
+ {22.625*tper+0.2n} 0.931250 {23.625*tper} 0.931250 {23.625*tper+0.2n} 0.952083
+ {24.625*tper} 0.952083 {24.625*tper+0.2n} 0.972917 {25.625*tper} 0.972917
+ {25.625*tper+0.2n} 0.993750 {26.625*tper} 0.993750 {26.625*tper+0.2n} 1.014583
+ {27.625*tper} 1.014583 {27.625*tper+0.2n} 1.035417 {28.625*tper} 1.035417
+ {28.625*tper+0.2n} 1.056250 {29.625*tper} 1.056250 {29.625*tper+0.2n} 1.077083
+ {30.625*tper} 1.077083 {30.625*tper+0.2n} 1.097917 {31.625*tper} 1.097917
+ {31.625*tper+0.2n} 1.118750 {32.625*tper} 1.118750 {32.625*tper+0.2n} 1.139583 )
Vsn sinn 0 pwl(
+ 0 0.9 {9.625*tper} 0.900000 {9.625*tper+0.2n} 1.139583 {10.625*tper} 1.139583
+ {10.625*tper+0.2n} 1.118750 {11.625*tper} 1.118750 {11.625*tper+0.2n} 1.097917
+ {12.625*tper} 1.097917 {12.625*tper+0.2n} 1.077083 {13.625*tper} 1.077083
+ {13.625*tper+0.2n} 1.056250 {14.625*tper} 1.056250 {14.625*tper+0.2n} 1.035417
+ {15.625*tper} 1.035417 {15.625*tper+0.2n} 1.014583 {16.625*tper} 1.014583
+ {16.625*tper+0.2n} 0.993750 {17.625*tper} 0.993750 {17.625*tper+0.2n} 0.972917
+ {18.625*tper} 0.972917 {18.625*tper+0.2n} 0.952083 {19.625*tper} 0.952083
+ {19.625*tper+0.2n} 0.931250 {20.625*tper} 0.931250 {20.625*tper+0.2n} 0.910417
+ {21.625*tper} 0.910417 {21.625*tper+0.2n} 0.889583 {22.625*tper} 0.889583
+ {22.625*tper+0.2n} 0.868750 {23.625*tper} 0.868750 {23.625*tper+0.2n} 0.847917
+ {24.625*tper} 0.847917 {24.625*tper+0.2n} 0.827083 {25.625*tper} 0.827083
+ {25.625*tper+0.2n} 0.806250 {26.625*tper} 0.806250 {26.625*tper+0.2n} 0.785417
+ {27.625*tper} 0.785417 {27.625*tper+0.2n} 0.764583 {28.625*tper} 0.764583
+ {28.625*tper+0.2n} 0.743750 {29.625*tper} 0.743750 {29.625*tper+0.2n} 0.722917
+ {30.625*tper} 0.722917 {30.625*tper+0.2n} 0.702083 {31.625*tper} 0.702083
+ {31.625*tper+0.2n} 0.681250 {32.625*tper} 0.681250 {32.625*tper+0.2n} 0.660417 )
Rsp sinp vinp 100
Rsn sinn vinn 100
Vrp srefp 0 1.15
Vrn srefn 0 0.65
Rrp srefp refp 10
Rrn srefn refn 10
* clock phases: pulse sources timed as the clock generator's outputs, 200 ps edges, 50 ohm
.param half={tper/2}
Vp1    sp1   0 pulse({vdd} 0 {half-0.5n} 0.2n 0.2n {half+0.2n} {tper})
Vp1b   sp1b  0 pulse(0 {vdd} {half-0.5n} 0.2n 0.2n {half+0.2n} {tper})
Vp1e   sp1e  0 pulse({vdd} 0 {half-1.0n} 0.2n 0.2n {half+0.7n} {tper})
Vp1eb  sp1eb 0 pulse(0 {vdd} {half-1.0n} 0.2n 0.2n {half+0.7n} {tper})
Vp2    sp2   0 pulse(0 {vdd} {half+0.1n} 0.2n 0.2n {half-0.9n} {tper})
Vp2b   sp2b  0 pulse({vdd} 0 {half+0.1n} 0.2n 0.2n {half-0.9n} {tper})
Vp2e   sp2e  0 pulse(0 {vdd} {half+0.1n} 0.2n 0.2n {half-1.4n} {tper})
Vp2eb  sp2eb 0 pulse({vdd} 0 {half+0.1n} 0.2n 0.2n {half-1.4n} {tper})
Vl1    sl1   0 pulse(0 {vdd} {half+0.6n} 0.2n 0.2n {half-0.9n} {tper})
Vl2    sl2   0 pulse(0 {vdd} 0.4n 0.2n 0.2n {half-1.1n} {tper})
Rp1    sp1   p1   50
Rp1b   sp1b  p1b  50
Rp1e   sp1e  p1e  50
Rp1eb  sp1eb p1eb 50
Rp2    sp2   p2   50
Rp2b   sp2b  p2b  50
Rp2e   sp2e  p2e  50
Rp2eb  sp2eb p2eb 50
Rl1    sl1   l1   50
Rl2    sl2   l2   50

XBIAS ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcmi vdd vss bias
XS1 vinp vinn o1p o1n refp refn vcmi ib1 p1 p1b p1e p1eb p2 p2b p2e p2eb l1 s1c1 s1c0 vdd vss stage
XS2 o1p o1n o2p o2n refp refn vcmi ib2 p2 p2b p2e p2eb p1 p1b p1e p1eb l2 s2c1 s2c0 vdd vss stage
* routes to the next stages
XL1 o1p o1n s1c1 s1c0 vss link
XL2 o2p o2n s2c1 s2c0 vss link
XMB3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB5 ib5 ib5 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB6 ib6 ib6 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDLp1 o2p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp2 o2p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp3 o2p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp4 o2p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp5 o2p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp6 o2p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp7 o2p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp8 o2p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp9 o2p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn1 o2n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn2 o2n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn3 o2n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn4 o2n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn5 o2n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn6 o2n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn7 o2n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn8 o2n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn9 o2n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
* stage 7: the final comparator (zero threshold, sampling on p2, deciding on l2) and nine 75 fF
* units a side, as in ip/adc_core.spice
Rs7p sinp vin7p 100
Rs7n sinn vin7n 100
XS7 vin7p vin7n o7p o7n refp refn vcmi ib7 p1 p1b p1e p1eb p2 p2b p2e p2eb l1 s7c1 s7c0 vdd vss stage
XL7 o7p o7n s7c1 s7c0 vss link
XCMP8 o7p o7n vcmi vcmi vcmi p2 p2b p2e p2eb p1 p1b l2 c14 c14b done8 vdd vss cmp
XD7p1 o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XD7p2 o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XD7p3 o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XD7p4 o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XD7p5 o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XD7p6 o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XD7p7 o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XD7p8 o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XD7p9 o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XD7n1 o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XD7n2 o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XD7n3 o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XD7n4 o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XD7n5 o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XD7n6 o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XD7n7 o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XD7n8 o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XD7n9 o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
CWP1 p1 vss 300f
CWP1B p1b vss 300f
CWP1E p1e vss 300f
CWP1EB p1eb vss 300f
CWP2 p2 vss 300f
CWP2B p2b vss 300f
CWP2E p2e vss 300f
CWP2EB p2eb vss 300f

.control
set num_threads=1
option klu trtol=15
save sinp sinn o1p o1n p1e p2e s1c1 s1c0 o7p o7n s7c1 s7c0
tran 0.05n TSTOP 0 1n
linearize sinp sinn o1p o1n p1e p2e s1c1 s1c0 o7p o7n s7c1 s7c0
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata stage.dat sinp sinn o1p o1n p1e p2e s1c1 s1c0 o7p o7n s7c1 s7c0
.endc
.end
