* bilby-range clkgen: non-overlap gaps, early-phase lead, latch-clock delays, edges and power
*------------------------------------------------------------------------------
* clkgen.sp  Clock generator gaps, edges and power at its loads
*------------------------------------------------------------------------------
* Times are read in the second period, in ns; power in mW.
.include $ROOT/ip/clkgen.spice

*---- supply and clock --------------------------------------------------------
* 25 MHz from 50 ohm, 200 ps edges
Vdd  vdd  0 {vdd}
Vck  clks 0 PULSE(0 {vdd} 5n 200p 200p 19.8n 40n)
Rck  clks clk 50
Xdut clk p1 p1b p1e p1eb p2 p2b p2e p2eb l1 l2 dclk vdd 0 clkgen

*---- loads -------------------------------------------------------------------
* seven stages a phase net, eight comparators a latch clock
Cp1   p1   0 1.0p
Cp1b  p1b  0 1.0p
Cp1e  p1e  0 1.0p
Cp1eb p1eb 0 1.0p
Cp2   p2   0 1.0p
Cp2b  p2b  0 1.0p
Cp2e  p2e  0 1.0p
Cp2eb p2eb 0 1.0p
Cl1   l1   0 0.2p
Cl2   l2   0 0.2p
Cdclk dclk 0 0.05p

*---- crossing levels ---------------------------------------------------------
* 50%, 10% and 90% of the supply
Evh  vh  0 vdd 0 0.5
Ev10 v10 0 vdd 0 0.1
Ev90 v90 0 vdd 0 0.9

*---- analysis ----------------------------------------------------------------
.tran 20p 90n

*---- edges -------------------------------------------------------------------
* phase 1 starts after clk rises at 45 ns; phase 2 ends there
.meas tran t1r when v(p1)=v(vh) rise=1 td=44n
.meas tran t1bf when v(p1b)=v(vh) fall=1 td=44n
.meas tran t1er when v(p1e)=v(vh) rise=1 td=44n
.meas tran t1ebf when v(p1eb)=v(vh) fall=1 td=44n
.meas tran t2f when v(p2)=v(vh) fall=1 td=44n
.meas tran t2br when v(p2b)=v(vh) rise=1 td=44n
.meas tran t2ef when v(p2e)=v(vh) fall=1 td=44n
.meas tran t2ebr when v(p2eb)=v(vh) rise=1 td=44n
.meas tran tl2r when v(l2)=v(vh) rise=1 td=44n
* phase 1 ends and phase 2 starts after clk falls at 65 ns
.meas tran t1f when v(p1)=v(vh) fall=1 td=64n
.meas tran t1br when v(p1b)=v(vh) rise=1 td=64n
.meas tran t1ef when v(p1e)=v(vh) fall=1 td=64n
.meas tran t1ebr when v(p1eb)=v(vh) rise=1 td=64n
.meas tran t2r when v(p2)=v(vh) rise=1 td=64n
.meas tran t2bf when v(p2b)=v(vh) fall=1 td=64n
.meas tran t2er when v(p2e)=v(vh) rise=1 td=64n
.meas tran t2ebf when v(p2eb)=v(vh) fall=1 td=64n
.meas tran tl1r when v(l1)=v(vh) rise=1 td=64n
.meas tran t2f3 when v(p2)=v(vh) fall=1 td=84n

*---- figures -----------------------------------------------------------------
* gap: from the later of (true falls, complement rises) of the ending phase to the earlier of
* (true rises, complement falls) of the starting phase
.meas tran gap12_ns param='(min(t2r,t2bf)-max(t1f,t1br))*1e9'
.meas tran gap21_ns param='(min(t1r,t1bf)-max(t2f,t2br))*1e9'
.meas tran gap_min_ns param='min(gap12_ns,gap21_ns)'
* early-phase lead: later edge of the early pair to the earlier edge of the phase pair
.meas tran lead1_ns param='(min(t1f,t1br)-max(t1ef,t1ebr))*1e9'
.meas tran lead2_ns param='(min(t2f,t2br)-max(t2ef,t2ebr))*1e9'
.meas tran lead_min_ns param='min(lead1_ns,lead2_ns)'
* latch clocks: l1 after p2 rises, l2 after p1 rises
.meas tran l1_dly_ns param='(tl1r-t2r)*1e9'
.meas tran l2_dly_ns param='(tl2r-t1r)*1e9'
* complement alignment (magnitudes) and the early phase's rise against its phase
.meas tran skew1_ns param='max(max(abs(t1r-t1bf),abs(t1f-t1br)),max(abs(t1er-t1ebf),abs(t1ef-t1ebr)))*1e9'
.meas tran skew2_ns param='max(max(abs(t2r-t2bf),abs(t2f-t2br)),max(abs(t2er-t2ebf),abs(t2ef-t2ebr)))*1e9'
.meas tran skew_max_ns param='max(skew1_ns,skew2_ns)'
.meas tran erise_ns param='max(abs(t1er-t1r),abs(t2er-t2r))*1e9'
* phase widths
.meas tran p1_width_ns param='(t1f-t1r)*1e9'
.meas tran p2_width_ns param='(t2f3-t2r)*1e9'

*---- 10-90% edges ------------------------------------------------------------
* every driven output, second period
.meas tran tr_p1 trig v(p1) val='0.1*vdd' rise=1 td=44n targ v(p1) val='0.9*vdd' rise=1 td=44n
.meas tran tf_p1 trig v(p1) val='0.9*vdd' fall=1 td=64n targ v(p1) val='0.1*vdd' fall=1 td=64n
.meas tran tr_p1b trig v(p1b) val='0.1*vdd' rise=1 td=64n targ v(p1b) val='0.9*vdd' rise=1 td=64n
.meas tran tf_p1b trig v(p1b) val='0.9*vdd' fall=1 td=44n targ v(p1b) val='0.1*vdd' fall=1 td=44n
.meas tran tr_p1e trig v(p1e) val='0.1*vdd' rise=1 td=44n targ v(p1e) val='0.9*vdd' rise=1 td=44n
.meas tran tf_p1e trig v(p1e) val='0.9*vdd' fall=1 td=64n targ v(p1e) val='0.1*vdd' fall=1 td=64n
.meas tran tr_p1eb trig v(p1eb) val='0.1*vdd' rise=1 td=64n targ v(p1eb) val='0.9*vdd' rise=1 td=64n
.meas tran tf_p1eb trig v(p1eb) val='0.9*vdd' fall=1 td=44n targ v(p1eb) val='0.1*vdd' fall=1 td=44n
.meas tran tr_p2 trig v(p2) val='0.1*vdd' rise=1 td=64n targ v(p2) val='0.9*vdd' rise=1 td=64n
.meas tran tf_p2 trig v(p2) val='0.9*vdd' fall=1 td=44n targ v(p2) val='0.1*vdd' fall=1 td=44n
.meas tran tr_p2b trig v(p2b) val='0.1*vdd' rise=1 td=44n targ v(p2b) val='0.9*vdd' rise=1 td=44n
.meas tran tf_p2b trig v(p2b) val='0.9*vdd' fall=1 td=64n targ v(p2b) val='0.1*vdd' fall=1 td=64n
.meas tran tr_p2e trig v(p2e) val='0.1*vdd' rise=1 td=64n targ v(p2e) val='0.9*vdd' rise=1 td=64n
.meas tran tf_p2e trig v(p2e) val='0.9*vdd' fall=1 td=44n targ v(p2e) val='0.1*vdd' fall=1 td=44n
.meas tran tr_p2eb trig v(p2eb) val='0.1*vdd' rise=1 td=44n targ v(p2eb) val='0.9*vdd' rise=1 td=44n
.meas tran tf_p2eb trig v(p2eb) val='0.9*vdd' fall=1 td=64n targ v(p2eb) val='0.1*vdd' fall=1 td=64n
.meas tran tr_l1 trig v(l1) val='0.1*vdd' rise=1 td=64n targ v(l1) val='0.9*vdd' rise=1 td=64n
.meas tran tf_l1 trig v(l1) val='0.9*vdd' fall=1 td=84n targ v(l1) val='0.1*vdd' fall=1 td=84n
.meas tran tr_l2 trig v(l2) val='0.1*vdd' rise=1 td=44n targ v(l2) val='0.9*vdd' rise=1 td=44n
.meas tran tf_l2 trig v(l2) val='0.9*vdd' fall=1 td=64n targ v(l2) val='0.1*vdd' fall=1 td=64n
.meas tran edge_phase_ns param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(tr_p1,tf_p1),tr_p1b),tf_p1b),tr_p1e),tf_p1e),tr_p1eb),tf_p1eb),tr_p2),tf_p2),tr_p2b),tf_p2b),tr_p2e),tf_p2e),tr_p2eb),tf_p2eb)*1e9'
.meas tran edge_latch_ns param='max(max(max(tr_l1,tf_l1),tr_l2),tf_l2)*1e9'

*---- power -------------------------------------------------------------------
* one whole period, loads included: the phase nets are charged from vdd
.meas tran idd_avg avg i(Vdd) from=45n to=85n
.meas tran clkgen_pw_mw param='-idd_avg*vdd*1e3'

.end
