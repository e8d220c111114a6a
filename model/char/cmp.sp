* bilby-range model characterization: comparator trip point
*
* One comparator with the bias block and clock phases, thresholds from the references through
* 10 ohm (THP, THN: refp, refn for the +Vref/4 comparator; swapped for -Vref/4), input through
* 100 ohm a side, stepped 1 mV a period over +/-30 mV around the nominal threshold th (set by
* model/char/char.py), after 4 periods of start-up. Sampled on p1 (pse = p1e), decided on l1.
* Writes cmp.dat for char.py: the input at each sampling instant and the decision held after it.

.include $ROOT/ip/cmp.spice
.include $ROOT/ip/bias.spice

.param tper=40n th=0.125

Vsup vdd 0 {vdd}
Vgnd vss 0 0
Vsp sinp 0 pwl(
+ 0 {0.9+th/2} {3.625*tper} {0.9+th/2} {3.625*tper+0.2n} {0.9+(th+-0.030)/2}
+ {4.625*tper} {0.9+(th+-0.030)/2} {4.625*tper+0.2n} {0.9+(th+-0.029)/2}
+ {5.625*tper} {0.9+(th+-0.029)/2} {5.625*tper+0.2n} {0.9+(th+-0.028)/2}
+ {6.625*tper} {0.9+(th+-0.028)/2} {6.625*tper+0.2n} {0.9+(th+-0.027)/2}
+ {7.625*tper} {0.9+(th+-0.027)/2} {7.625*tper+0.2n} {0.9+(th+-0.026)/2}
+ {8.625*tper} {0.9+(th+-0.026)/2} {8.625*tper+0.2n} {0.9+(th+-0.025)/2}
+ {9.625*tper} {0.9+(th+-0.025)/2} {9.625*tper+0.2n} {0.9+(th+-0.024)/2}
+ {10.625*tper} {0.9+(th+-0.024)/2} {10.625*tper+0.2n} {0.9+(th+-0.023)/2}
+ {11.625*tper} {0.9+(th+-0.023)/2} {11.625*tper+0.2n} {0.9+(th+-0.022)/2}
+ {12.625*tper} {0.9+(th+-0.022)/2} {12.625*tper+0.2n} {0.9+(th+-0.021)/2}
+ {13.625*tper} {0.9+(th+-0.021)/2} {13.625*tper+0.2n} {0.9+(th+-0.020)/2}
+ {14.625*tper} {0.9+(th+-0.020)/2} {14.625*tper+0.2n} {0.9+(th+-0.019)/2}
+ {15.625*tper} {0.9+(th+-0.019)/2} {15.625*tper+0.2n} {0.9+(th+-0.018)/2}
+ {16.625*tper} {0.9+(th+-0.018)/2} {16.625*tper+0.2n} {0.9+(th+-0.017)/2}
+ {17.625*tper} {0.9+(th+-0.017)/2} {17.625*tper+0.2n} {0.9+(th+-0.016)/2}
+ {18.625*tper} {0.9+(th+-0.016)/2} {18.625*tper+0.2n} {0.9+(th+-0.015)/2}
+ {19.625*tper} {0.9+(th+-0.015)/2} {19.625*tper+0.2n} {0.9+(th+-0.014)/2}
+ {20.625*tper} {0.9+(th+-0.014)/2} {20.625*tper+0.2n} {0.9+(th+-0.013)/2}
+ {21.625*tper} {0.9+(th+-0.013)/2} {21.625*tper+0.2n} {0.9+(th+-0.012)/2}
+ {22.625*tper} {0.9+(th+-0.012)/2} {22.625*tper+0.2n} {0.9+(th+-0.011)/2}
+ {23.625*tper} {0.9+(th+-0.011)/2} {23.625*tper+0.2n} {0.9+(th+-0.010)/2}
+ {24.625*tper} {0.9+(th+-0.010)/2} {24.625*tper+0.2n} {0.9+(th+-0.009)/2}
+ {25.625*tper} {0.9+(th+-0.009)/2} {25.625*tper+0.2n} {0.9+(th+-0.008)/2}
+ {26.625*tper} {0.9+(th+-0.008)/2} {26.625*tper+0.2n} {0.9+(th+-0.007)/2}
+ {27.625*tper} {0.9+(th+-0.007)/2} {27.625*tper+0.2n} {0.9+(th+-0.006)/2}
+ {28.625*tper} {0.9+(th+-0.006)/2} {28.625*tper+0.2n} {0.9+(th+-0.005)/2}
+ {29.625*tper} {0.9+(th+-0.005)/2} {29.625*tper+0.2n} {0.9+(th+-0.004)/2}
+ {30.625*tper} {0.9+(th+-0.004)/2} {30.625*tper+0.2n} {0.9+(th+-0.003)/2}
+ {31.625*tper} {0.9+(th+-0.003)/2} {31.625*tper+0.2n} {0.9+(th+-0.002)/2}
+ {32.625*tper} {0.9+(th+-0.002)/2} {32.625*tper+0.2n} {0.9+(th+-0.001)/2}
+ {33.625*tper} {0.9+(th+-0.001)/2} {33.625*tper+0.2n} {0.9+(th+0.000)/2}
+ {34.625*tper} {0.9+(th+0.000)/2} {34.625*tper+0.2n} {0.9+(th+0.001)/2}
+ {35.625*tper} {0.9+(th+0.001)/2} {35.625*tper+0.2n} {0.9+(th+0.002)/2}
+ {36.625*tper} {0.9+(th+0.002)/2} {36.625*tper+0.2n} {0.9+(th+0.003)/2}
+ {37.625*tper} {0.9+(th+0.003)/2} {37.625*tper+0.2n} {0.9+(th+0.004)/2}
+ {38.625*tper} {0.9+(th+0.004)/2} {38.625*tper+0.2n} {0.9+(th+0.005)/2}
+ {39.625*tper} {0.9+(th+0.005)/2} {39.625*tper+0.2n} {0.9+(th+0.006)/2}
+ {40.625*tper} {0.9+(th+0.006)/2} {40.625*tper+0.2n} {0.9+(th+0.007)/2}
+ {41.625*tper} {0.9+(th+0.007)/2} {41.625*tper+0.2n} {0.9+(th+0.008)/2}
+ {42.625*tper} {0.9+(th+0.008)/2} {42.625*tper+0.2n} {0.9+(th+0.009)/2}
+ {43.625*tper} {0.9+(th+0.009)/2} {43.625*tper+0.2n} {0.9+(th+0.010)/2}
+ {44.625*tper} {0.9+(th+0.010)/2} {44.625*tper+0.2n} {0.9+(th+0.011)/2}
+ {45.625*tper} {0.9+(th+0.011)/2} {45.625*tper+0.2n} {0.9+(th+0.012)/2}
+ {46.625*tper} {0.9+(th+0.012)/2} {46.625*tper+0.2n} {0.9+(th+0.013)/2}
+ {47.625*tper} {0.9+(th+0.013)/2} {47.625*tper+0.2n} {0.9+(th+0.014)/2}
+ {48.625*tper} {0.9+(th+0.014)/2} {48.625*tper+0.2n} {0.9+(th+0.015)/2}
+ {49.625*tper} {0.9+(th+0.015)/2} {49.625*tper+0.2n} {0.9+(th+0.016)/2}
+ {50.625*tper} {0.9+(th+0.016)/2} {50.625*tper+0.2n} {0.9+(th+0.017)/2}
+ {51.625*tper} {0.9+(th+0.017)/2} {51.625*tper+0.2n} {0.9+(th+0.018)/2}
+ {52.625*tper} {0.9+(th+0.018)/2} {52.625*tper+0.2n} {0.9+(th+0.019)/2}
+ {53.625*tper} {0.9+(th+0.019)/2} {53.625*tper+0.2n} {0.9+(th+0.020)/2}
+ {54.625*tper} {0.9+(th+0.020)/2} {54.625*tper+0.2n} {0.9+(th+0.021)/2}
+ {55.625*tper} {0.9+(th+0.021)/2} {55.625*tper+0.2n} {0.9+(th+0.022)/2}
+ {56.625*tper} {0.9+(th+0.022)/2} {56.625*tper+0.2n} {0.9+(th+0.023)/2}
+ {57.625*tper} {0.9+(th+0.023)/2} {57.625*tper+0.2n} {0.9+(th+0.024)/2}
+ {58.625*tper} {0.9+(th+0.024)/2} {58.625*tper+0.2n} {0.9+(th+0.025)/2}
+ {59.625*tper} {0.9+(th+0.025)/2} {59.625*tper+0.2n} {0.9+(th+0.026)/2}
+ {60.625*tper} {0.9+(th+0.026)/2} {60.625*tper+0.2n} {0.9+(th+0.027)/2}
+ {61.625*tper} {0.9+(th+0.027)/2} {61.625*tper+0.2n} {0.9+(th+0.028)/2}
+ {62.625*tper} {0.9+(th+0.028)/2} {62.625*tper+0.2n} {0.9+(th+0.029)/2}
+ {63.625*tper} {0.9+(th+0.029)/2} {63.625*tper+0.2n} {0.9+(th+0.030)/2} )
Vsn sinn 0 pwl(
+ 0 {0.9-th/2} {3.625*tper} {0.9-th/2} {3.625*tper+0.2n} {0.9-(th+-0.030)/2}
+ {4.625*tper} {0.9-(th+-0.030)/2} {4.625*tper+0.2n} {0.9-(th+-0.029)/2}
+ {5.625*tper} {0.9-(th+-0.029)/2} {5.625*tper+0.2n} {0.9-(th+-0.028)/2}
+ {6.625*tper} {0.9-(th+-0.028)/2} {6.625*tper+0.2n} {0.9-(th+-0.027)/2}
+ {7.625*tper} {0.9-(th+-0.027)/2} {7.625*tper+0.2n} {0.9-(th+-0.026)/2}
+ {8.625*tper} {0.9-(th+-0.026)/2} {8.625*tper+0.2n} {0.9-(th+-0.025)/2}
+ {9.625*tper} {0.9-(th+-0.025)/2} {9.625*tper+0.2n} {0.9-(th+-0.024)/2}
+ {10.625*tper} {0.9-(th+-0.024)/2} {10.625*tper+0.2n} {0.9-(th+-0.023)/2}
+ {11.625*tper} {0.9-(th+-0.023)/2} {11.625*tper+0.2n} {0.9-(th+-0.022)/2}
+ {12.625*tper} {0.9-(th+-0.022)/2} {12.625*tper+0.2n} {0.9-(th+-0.021)/2}
+ {13.625*tper} {0.9-(th+-0.021)/2} {13.625*tper+0.2n} {0.9-(th+-0.020)/2}
+ {14.625*tper} {0.9-(th+-0.020)/2} {14.625*tper+0.2n} {0.9-(th+-0.019)/2}
+ {15.625*tper} {0.9-(th+-0.019)/2} {15.625*tper+0.2n} {0.9-(th+-0.018)/2}
+ {16.625*tper} {0.9-(th+-0.018)/2} {16.625*tper+0.2n} {0.9-(th+-0.017)/2}
+ {17.625*tper} {0.9-(th+-0.017)/2} {17.625*tper+0.2n} {0.9-(th+-0.016)/2}
+ {18.625*tper} {0.9-(th+-0.016)/2} {18.625*tper+0.2n} {0.9-(th+-0.015)/2}
+ {19.625*tper} {0.9-(th+-0.015)/2} {19.625*tper+0.2n} {0.9-(th+-0.014)/2}
+ {20.625*tper} {0.9-(th+-0.014)/2} {20.625*tper+0.2n} {0.9-(th+-0.013)/2}
+ {21.625*tper} {0.9-(th+-0.013)/2} {21.625*tper+0.2n} {0.9-(th+-0.012)/2}
+ {22.625*tper} {0.9-(th+-0.012)/2} {22.625*tper+0.2n} {0.9-(th+-0.011)/2}
+ {23.625*tper} {0.9-(th+-0.011)/2} {23.625*tper+0.2n} {0.9-(th+-0.010)/2}
+ {24.625*tper} {0.9-(th+-0.010)/2} {24.625*tper+0.2n} {0.9-(th+-0.009)/2}
+ {25.625*tper} {0.9-(th+-0.009)/2} {25.625*tper+0.2n} {0.9-(th+-0.008)/2}
+ {26.625*tper} {0.9-(th+-0.008)/2} {26.625*tper+0.2n} {0.9-(th+-0.007)/2}
+ {27.625*tper} {0.9-(th+-0.007)/2} {27.625*tper+0.2n} {0.9-(th+-0.006)/2}
+ {28.625*tper} {0.9-(th+-0.006)/2} {28.625*tper+0.2n} {0.9-(th+-0.005)/2}
+ {29.625*tper} {0.9-(th+-0.005)/2} {29.625*tper+0.2n} {0.9-(th+-0.004)/2}
+ {30.625*tper} {0.9-(th+-0.004)/2} {30.625*tper+0.2n} {0.9-(th+-0.003)/2}
+ {31.625*tper} {0.9-(th+-0.003)/2} {31.625*tper+0.2n} {0.9-(th+-0.002)/2}
+ {32.625*tper} {0.9-(th+-0.002)/2} {32.625*tper+0.2n} {0.9-(th+-0.001)/2}
+ {33.625*tper} {0.9-(th+-0.001)/2} {33.625*tper+0.2n} {0.9-(th+0.000)/2}
+ {34.625*tper} {0.9-(th+0.000)/2} {34.625*tper+0.2n} {0.9-(th+0.001)/2}
+ {35.625*tper} {0.9-(th+0.001)/2} {35.625*tper+0.2n} {0.9-(th+0.002)/2}
+ {36.625*tper} {0.9-(th+0.002)/2} {36.625*tper+0.2n} {0.9-(th+0.003)/2}
+ {37.625*tper} {0.9-(th+0.003)/2} {37.625*tper+0.2n} {0.9-(th+0.004)/2}
+ {38.625*tper} {0.9-(th+0.004)/2} {38.625*tper+0.2n} {0.9-(th+0.005)/2}
+ {39.625*tper} {0.9-(th+0.005)/2} {39.625*tper+0.2n} {0.9-(th+0.006)/2}
+ {40.625*tper} {0.9-(th+0.006)/2} {40.625*tper+0.2n} {0.9-(th+0.007)/2}
+ {41.625*tper} {0.9-(th+0.007)/2} {41.625*tper+0.2n} {0.9-(th+0.008)/2}
+ {42.625*tper} {0.9-(th+0.008)/2} {42.625*tper+0.2n} {0.9-(th+0.009)/2}
+ {43.625*tper} {0.9-(th+0.009)/2} {43.625*tper+0.2n} {0.9-(th+0.010)/2}
+ {44.625*tper} {0.9-(th+0.010)/2} {44.625*tper+0.2n} {0.9-(th+0.011)/2}
+ {45.625*tper} {0.9-(th+0.011)/2} {45.625*tper+0.2n} {0.9-(th+0.012)/2}
+ {46.625*tper} {0.9-(th+0.012)/2} {46.625*tper+0.2n} {0.9-(th+0.013)/2}
+ {47.625*tper} {0.9-(th+0.013)/2} {47.625*tper+0.2n} {0.9-(th+0.014)/2}
+ {48.625*tper} {0.9-(th+0.014)/2} {48.625*tper+0.2n} {0.9-(th+0.015)/2}
+ {49.625*tper} {0.9-(th+0.015)/2} {49.625*tper+0.2n} {0.9-(th+0.016)/2}
+ {50.625*tper} {0.9-(th+0.016)/2} {50.625*tper+0.2n} {0.9-(th+0.017)/2}
+ {51.625*tper} {0.9-(th+0.017)/2} {51.625*tper+0.2n} {0.9-(th+0.018)/2}
+ {52.625*tper} {0.9-(th+0.018)/2} {52.625*tper+0.2n} {0.9-(th+0.019)/2}
+ {53.625*tper} {0.9-(th+0.019)/2} {53.625*tper+0.2n} {0.9-(th+0.020)/2}
+ {54.625*tper} {0.9-(th+0.020)/2} {54.625*tper+0.2n} {0.9-(th+0.021)/2}
+ {55.625*tper} {0.9-(th+0.021)/2} {55.625*tper+0.2n} {0.9-(th+0.022)/2}
+ {56.625*tper} {0.9-(th+0.022)/2} {56.625*tper+0.2n} {0.9-(th+0.023)/2}
+ {57.625*tper} {0.9-(th+0.023)/2} {57.625*tper+0.2n} {0.9-(th+0.024)/2}
+ {58.625*tper} {0.9-(th+0.024)/2} {58.625*tper+0.2n} {0.9-(th+0.025)/2}
+ {59.625*tper} {0.9-(th+0.025)/2} {59.625*tper+0.2n} {0.9-(th+0.026)/2}
+ {60.625*tper} {0.9-(th+0.026)/2} {60.625*tper+0.2n} {0.9-(th+0.027)/2}
+ {61.625*tper} {0.9-(th+0.027)/2} {61.625*tper+0.2n} {0.9-(th+0.028)/2}
+ {62.625*tper} {0.9-(th+0.028)/2} {62.625*tper+0.2n} {0.9-(th+0.029)/2}
+ {63.625*tper} {0.9-(th+0.029)/2} {63.625*tper+0.2n} {0.9-(th+0.030)/2} )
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
XCMP vinp vinn THP THN vcmi p1 p1b p1e p1eb p2 p2b l1 q qb done vdd vss cmp
* the comparator's neighbours: its twin in the stage and the MDAC's sampling array, as loads
XCMPT vinp vinn THN THP vcmi p1 p1b p1e p1eb p2 p2b l1 qt qbt donet vdd vss cmp
XMB1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB5 ib5 ib5 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB6 ib6 ib6 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB7 ib7 ib7 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
option klu trtol=15
save sinp sinn p1e q
tran 0.05n TSTOP 0 1n
linearize sinp sinn p1e q
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata cmp.dat sinp sinn p1e q
.endc
.end
