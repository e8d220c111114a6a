*------------------------------------------------------------------------------
* adc_core.spice  Seven stages, final comparator, clocks and bias
*------------------------------------------------------------------------------

.subckt adc_core vinp vinn refp refn clk dclk c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 vdd vss

*---- clocks and bias ---------------------------------------------------------
XCLK   clk p1 p1b p1e p1eb p2 p2b p2e p2eb l1 l2 dclk vdd vss clkgen
XBIAS  ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcmi vdd vss bias

*---- stages ------------------------------------------------------------------
* odd stages sample on p1, amplify on p2 and latch on l1, even stages the reverse
XS1    vinp vinn o1p o1n refp refn vcmi ib1 p1 p1b p1e p1eb p2 p2b p2e p2eb l1 c1  c0  vdd vss stage
XS2    o1p  o1n  o2p o2n refp refn vcmi ib2 p2 p2b p2e p2eb p1 p1b p1e p1eb l2 c3  c2  vdd vss stage
XS3    o2p  o2n  o3p o3n refp refn vcmi ib3 p1 p1b p1e p1eb p2 p2b p2e p2eb l1 c5  c4  vdd vss stage
XS4    o3p  o3n  o4p o4n refp refn vcmi ib4 p2 p2b p2e p2eb p1 p1b p1e p1eb l2 c7  c6  vdd vss stage
XS5    o4p  o4n  o5p o5n refp refn vcmi ib5 p1 p1b p1e p1eb p2 p2b p2e p2eb l1 c9  c8  vdd vss stage
XS6    o5p  o5n  o6p o6n refp refn vcmi ib6 p2 p2b p2e p2eb p1 p1b p1e p1eb l2 c11 c10 vdd vss stage
XS7    o6p  o6n  o7p o7n refp refn vcmi ib7 p1 p1b p1e p1eb p2 p2b p2e p2eb l1 c13 c12 vdd vss stage

*---- routes between stages ---------------------------------------------------
XL1    o1p o1n c1  c0  vss link
XL2    o2p o2n c3  c2  vss link
XL3    o3p o3n c5  c4  vss link
XL4    o4p o4n c7  c6  vss link
XL5    o5p o5n c9  c8  vss link
XL6    o6p o6n c11 c10 vss link
XL7    o7p o7n c13 c12 vss link

*---- final comparator --------------------------------------------------------
* zero threshold: thp = thn = vcmi; samples stage 7 on p2, decides on l2
XCMP8  o7p o7n vcmi vcmi vcmi p2 p2b p2e p2eb p1 p1b l2 c14 c14b done8 vdd vss cmp

*---- stage 7 dummy load ------------------------------------------------------
* nine 75 fF units a side: a next stage's 600 fF and one more comparator's 100 fF, less the
* final comparator's own 100 fF
XDLp1  o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp2  o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp3  o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp4  o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp5  o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp6  o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp7  o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp8  o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp9  o7p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn1  o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn2  o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn3  o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn4  o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn5  o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn6  o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn7  o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn8  o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn9  o7n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97

*---- wire estimates ----------------------------------------------------------
* a phase runs the length of the pipe
CWp1   p1   vss 300f
CWp1b  p1b  vss 300f
CWp1e  p1e  vss 300f
CWp1eb p1eb vss 300f
CWp2   p2   vss 300f
CWp2b  p2b  vss 300f
CWp2e  p2e  vss 300f
CWp2eb p2eb vss 300f
CWL1   l1   vss 100f
CWL2   l2   vss 100f
CWVCM  vcmi vss 50f
CWIB1  ib1  vss 50f
CWIB2  ib2  vss 50f
CWIB3  ib3  vss 50f
CWIB4  ib4  vss 50f
CWIB5  ib5  vss 50f
CWIB6  ib6  vss 50f
CWIB7  ib7  vss 50f
.ends adc_core
