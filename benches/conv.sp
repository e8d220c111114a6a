* bilby-range conv: the whole converter on transistors with the cosimulated correction logic
*------------------------------------------------------------------------------
* conv.sp  Whole converter, 100-sample sine at 3.25 MHz
*------------------------------------------------------------------------------

.include $ROOT/ip/ota.spice
.include $ROOT/ip/mdac.spice
.include $ROOT/ip/cmp.spice
.include $ROOT/ip/clkgen.spice
.include $ROOT/ip/bias.spice
.include $ROOT/ip/stage.spice
.include $ROOT/ip/link.spice
.include $ROOT/ip/adc_core.spice

.param tper=40n fin=3.25meg ampl=0.25 vcm=0.9 phi=20

*---- supply ------------------------------------------------------------------
* its current is the converter's power
Vsup vdd 0 {vdd}
Vgnd vss 0 0

*---- input -------------------------------------------------------------------
* 0.9 V +/- 0.25 V a side, 100 ohm a side
Vsp sinp 0 sin({vcm} {ampl} {fin} 0 0 {phi})
Vsn sinn 0 sin({vcm} {ampl} {fin} 0 0 {phi+180})
Rsp sinp vinp 100
Rsn sinn vinn 100

*---- references --------------------------------------------------------------
Vrp srefp 0 1.15
Vrn srefn 0 0.65
Rrp srefp refp 10
Rrn srefn refn 10

*---- clock -------------------------------------------------------------------
* 25 MHz, 200 ps edges, 50 ohm
Vck sclk 0 pulse(0 {vdd} 0 200p 200p {tper/2-200p} {tper})
Rck sclk clk 50

*---- converter ---------------------------------------------------------------
XCORE vinp vinn refp refn clk dclk c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 vdd vss adc_core

*---- correction logic --------------------------------------------------------
* cosimulated in Icarus, reset for the first two periods
Vrst srst 0 pwl(0 0 {2*tper} 0 {2*tper+200p} {vdd})
Rrst srst rstn 50
ABIN [rstn dclk c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] [drstn ddclk dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p)
ALOGIC [drstn ddclk dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] [dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] logic
.model logic d_cosim simulation="ivlng" sim_args=["bilby_cosim.vvp"]
ABOUT [dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] [d7 d6 d5 d4 d3 d2 d1 d0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)

.control
set num_threads=1
* The logic's XSPICE devices would lower trtol to 1 for the whole circuit and triple the run time.
* xtrtol sets 15, as the residue bench, where it moved err_mv by 0.002 mV.
set xtrtol=15
option klu
* 1 Tohm from every node to ground: the many floating top plates let the whole converter's first
* operating point fail at ff_cold without it; a 100 fF node leaks 1 pA a volt, nothing in 5 us
option rshunt=1e12
save sinp sinn dclk xcore.p1e vsup#branch d0 d1 d2 d3 d4 d5 d6 d7 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14
* 117 periods: 10 of start-up, 100 counted, 6 of latency, 1 to read the last word
tran 0.1n 4.68u 0 1n
linearize sinp sinn dclk xcore.p1e vsup#branch d0 d1 d2 d3 d4 d5 d6 d7 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14
let pse1 = v(xcore.p1e)
let ivdd = -vsup#branch
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata conv.dat sinp sinn dclk pse1 ivdd d0 d1 d2 d3 d4 d5 d6 d7 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14
.endc
.end
