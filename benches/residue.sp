* bilby-range residue: first stage loaded by the second, staircase of input levels
*
* Stage 1 (odd) with its clock generator and bias block, loaded by stage 2 (even), whose own output
* carries a dummy load of nine 75 fF units a side (a third stage's input). The input steps through
* 24 levels evenly over +/-0.5 V (centres of 24 bins) and 4 levels 2 mV either side of the nominal
* thresholds +/-125 mV (design review of the plan, second round, case 2: the least settling time
* is left where a comparator decides slowly), one level a period after 10 periods of start-up.
* The input changes 25 ns into the period before its own, while stage 1 amplifies.
* measure/residue.py (post script) reads residue.dat: the source's input at each stage-1 sampling
* instant (50% fall of p1e), and the residue and stage-1 code at the end of amplification (p2e's
* fall at 90% of vdd, just before stage 2's top plates open), and prints
* err_mv = max |residue - (2 vin - D Vref) - mean|.
*
* Sources are the bench's, each through a real impedance: the input 100 ohm a side, the references
* 10 ohm a pin, the clock 50 ohm with 200 ps edges.

.include $ROOT/ip/ota.spice
.include $ROOT/ip/mdac.spice
.include $ROOT/ip/cmp.spice
.include $ROOT/ip/clkgen.spice
.include $ROOT/ip/bias.spice
.include $ROOT/ip/stage.spice

.param tper=40n

Vsup vdd 0 {vdd}
Vgnd vss 0 0

* input staircase, 0.9 V common mode, 100 ohm a side
Vsp sinp 0 pwl(
+ 0 0.9 385.0n 0.900000 385.2n 0.660417 425.0n 0.660417 425.2n 0.681250 465.0n 0.681250
+ 465.2n 0.702083 505.0n 0.702083 505.2n 0.722917 545.0n 0.722917 545.2n 0.743750
+ 585.0n 0.743750 585.2n 0.764583 625.0n 0.764583 625.2n 0.785417 665.0n 0.785417
+ 665.2n 0.806250 705.0n 0.806250 705.2n 0.827083 745.0n 0.827083 745.2n 0.847917
+ 785.0n 0.847917 785.2n 0.868750 825.0n 0.868750 825.2n 0.889583 865.0n 0.889583
+ 865.2n 0.910417 905.0n 0.910417 905.2n 0.931250 945.0n 0.931250 945.2n 0.952083
+ 985.0n 0.952083 985.2n 0.972917 1025.0n 0.972917 1025.2n 0.993750 1065.0n 0.993750
+ 1065.2n 1.014583 1105.0n 1.014583 1105.2n 1.035417 1145.0n 1.035417 1145.2n 1.056250
+ 1185.0n 1.056250 1185.2n 1.077083 1225.0n 1.077083 1225.2n 1.097917 1265.0n 1.097917
+ 1265.2n 1.118750 1305.0n 1.118750 1305.2n 1.139583 1345.0n 1.139583 1345.2n 0.836500
+ 1385.0n 0.836500 1385.2n 0.838500 1425.0n 0.838500 1425.2n 0.961500 1465.0n 0.961500
+ 1465.2n 0.963500 )
Vsn sinn 0 pwl(
+ 0 0.9 385.0n 0.900000 385.2n 1.139583 425.0n 1.139583 425.2n 1.118750 465.0n 1.118750
+ 465.2n 1.097917 505.0n 1.097917 505.2n 1.077083 545.0n 1.077083 545.2n 1.056250
+ 585.0n 1.056250 585.2n 1.035417 625.0n 1.035417 625.2n 1.014583 665.0n 1.014583
+ 665.2n 0.993750 705.0n 0.993750 705.2n 0.972917 745.0n 0.972917 745.2n 0.952083
+ 785.0n 0.952083 785.2n 0.931250 825.0n 0.931250 825.2n 0.910417 865.0n 0.910417
+ 865.2n 0.889583 905.0n 0.889583 905.2n 0.868750 945.0n 0.868750 945.2n 0.847917
+ 985.0n 0.847917 985.2n 0.827083 1025.0n 0.827083 1025.2n 0.806250 1065.0n 0.806250
+ 1065.2n 0.785417 1105.0n 0.785417 1105.2n 0.764583 1145.0n 0.764583 1145.2n 0.743750
+ 1185.0n 0.743750 1185.2n 0.722917 1225.0n 0.722917 1225.2n 0.702083 1265.0n 0.702083
+ 1265.2n 0.681250 1305.0n 0.681250 1305.2n 0.660417 1345.0n 0.660417 1345.2n 0.963500
+ 1385.0n 0.963500 1385.2n 0.961500 1425.0n 0.961500 1425.2n 0.838500 1465.0n 0.838500
+ 1465.2n 0.836500 )
Rsp sinp vinp 100
Rsn sinn vinn 100

* references 1.15 V and 0.65 V through 10 ohm each
Vrp srefp 0 1.15
Vrn srefn 0 0.65
Rrp srefp refp 10
Rrn srefn refn 10

* clock: 25 MHz, 0/vdd, 200 ps edges, 50 ohm
Vck sclk 0 pulse(0 {vdd} 0 200p 200p {tper/2-200p} {tper})
Rck sclk clk 50

XCLK clk p1 p1b p1e p1eb p2 p2b p2e p2eb l1 l2 dclk vdd vss clkgen
XBIAS ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcmi vdd vss bias
XS1 vinp vinn o1p o1n refp refn vcmi ib1 p1 p1b p1e p1eb p2 p2b l1 s1c1 s1c0 vdd vss stage
XS2 o1p o1n o2p o2n refp refn vcmi ib2 p2 p2b p2e p2eb p1 p1b l2 s2c1 s2c0 vdd vss stage
* unused bias outputs: each into a diode-connected PMOS as an OTA's ib pin presents
XMB3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB5 ib5 ib5 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB6 ib6 ib6 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB7 ib7 ib7 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stage 2's load: a third stage's sampling input, nine 75 fF units a side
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
* wire-load estimates on the phase nets (as in adc_core)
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
option klu
save sinp sinn o1p o1n p1e p2e s1c1 s1c0
tran 0.05n 1560n 0 0.2n
linearize sinp sinn o1p o1n p1e p2e s1c1 s1c0
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata residue.dat sinp sinn o1p o1n p1e p2e s1c1 s1c0
.endc
.end
