* bilby-range: converter core (architecture, Blocks: Converter core)
*
* Seven identical stages (odd: sample on p1, amplify on p2, latch on l1; even: the reverse, latch on
* l2), the final one-bit comparator (the same cmp cell, thp and thn tied to vcmi for a zero
* threshold; it samples stage 7 on p2 and decides on l2), the clock generator and the bias block.
* Codes: c[2k-1:2k-2] = stage k's (c1, c0) for k = 1..7, c14 = the final bit; dclk clocks the logic.
*
* Stage 7 drives only the final comparator. A dummy load of nine 75 fF MIM units a side (675 fF)
* stands for the stage that is not there, so its OTA sees about the load of stages 1 to 6 and the
* same loop phase margin (a folded cascode is compensated by its load).
*
* Wire-load estimates (plain capacitors, standing for wiring until the core is drawn): 300 fF on
* each clock phase net (a phase runs the length of the pipe), 50 fF on vcmi and on each bias line.

.subckt adc_core vinp vinn refp refn clk dclk c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 vdd vss
XCLK clk p1 p1b p1e p1eb p2 p2b p2e p2eb l1 l2 dclk vdd vss clkgen
XBIAS ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcmi vdd vss bias
* stage 1 (odd)
XS1 vinp vinn o1p o1n refp refn vcmi ib1 p1 p1b p1e p1eb p2 p2b l1 c1 c0 vdd vss stage
* stage 2 (even)
XS2 o1p o1n o2p o2n refp refn vcmi ib2 p2 p2b p2e p2eb p1 p1b l2 c3 c2 vdd vss stage
* stage 3 (odd)
XS3 o2p o2n o3p o3n refp refn vcmi ib3 p1 p1b p1e p1eb p2 p2b l1 c5 c4 vdd vss stage
* stage 4 (even)
XS4 o3p o3n o4p o4n refp refn vcmi ib4 p2 p2b p2e p2eb p1 p1b l2 c7 c6 vdd vss stage
* stage 5 (odd)
XS5 o4p o4n o5p o5n refp refn vcmi ib5 p1 p1b p1e p1eb p2 p2b l1 c9 c8 vdd vss stage
* stage 6 (even)
XS6 o5p o5n o6p o6n refp refn vcmi ib6 p2 p2b p2e p2eb p1 p1b l2 c11 c10 vdd vss stage
* stage 7 (odd)
XS7 o6p o6n o7p o7n refp refn vcmi ib7 p1 p1b p1e p1eb p2 p2b l1 c13 c12 vdd vss stage
* final comparator: zero threshold (thp = thn = vcmi), samples stage 7 (odd) on p2, decides on l2
XCMP8 o7p o7n vcmi vcmi vcmi p2 p2b p2e p2eb p1 p1b l2 c14 c14b done8 vdd vss cmp
* stage 7 dummy load: nine 75 fF units a side (a full stage's 600 fF sampling array plus one more
* comparator's 100 fF, less the final comparator's own 100 fF, rounded to whole units)
XDLp1 o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp2 o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp3 o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp4 o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp5 o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp6 o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp7 o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp8 o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp9 o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn1 o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn2 o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn3 o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn4 o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn5 o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn6 o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn7 o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn8 o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn9 o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
* --- wire-load estimates ---
CWp1 p1 vss 300f
CWp1b p1b vss 300f
CWp1e p1e vss 300f
CWp1eb p1eb vss 300f
CWp2 p2 vss 300f
CWp2b p2b vss 300f
CWp2e p2e vss 300f
CWp2eb p2eb vss 300f
CWL1 l1 vss 100f
CWL2 l2 vss 100f
CWVCM vcmi vss 50f
CWIB1 ib1 vss 50f
CWIB2 ib2 vss 50f
CWIB3 ib3 vss 50f
CWIB4 ib4 vss 50f
CWIB5 ib5 vss 50f
CWIB6 ib6 vss 50f
CWIB7 ib7 vss 50f
.ends adc_core
