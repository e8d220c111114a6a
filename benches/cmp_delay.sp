* bilby-range cmp_delay: comparator decision time at 2 mV beyond its own trip point
*------------------------------------------------------------------------------
* cmp_delay.sp  Comparator decision time at 2 mV overdrive
*------------------------------------------------------------------------------
* One comparator at +Vref/4 on odd-stage phases. t_up_ns and t_dn_ns run from lat at 50% to q at
* 50% in the second and fourth periods, t_decide_ns is the worse of the two, and power_uw is the
* comparator's supply power over the four periods.

.include $ROOT/ip/cmp.spice

.param v1 = 0.125 v2 = 0.125 v3 = 0.125 v4 = 0.125

*---- supplies ----------------------------------------------------------------
* the comparator's own, and one for the bench-side loads
VDD  vdd  0 {vdd}
VDDL vddl 0 {vdd}

*---- references and vcmi -----------------------------------------------------
* vcmi as the bias block's decoupled output
VRP refp_s 0 1.15
RRP refp_s refp 10
VRN refn_s 0 0.65
RRN refn_s refn 10
VCM vcmi_s 0 0.9
RCM vcmi_s vcmi 2k
CCM vcmi 0 2p

*---- input -------------------------------------------------------------------
* previous OTA output, 1 kohm a side; vd changes during pa, while the sampling switches are open
VIP inp_s 0 PWL(0 {0.9+v1/2} 25n {0.9+v1/2} 25.2n {0.9+v2/2} 65n {0.9+v2/2} 65.2n {0.9+v3/2} 105n {0.9+v3/2} 105.2n {0.9+v4/2})
VIN inn_s 0 PWL(0 {0.9-v1/2} 25n {0.9-v1/2} 25.2n {0.9-v2/2} 65n {0.9-v2/2} 65.2n {0.9-v3/2} 105n {0.9-v3/2} 105.2n {0.9-v4/2})
RIP inp_s inp 1k
RIN inn_s inn 1k

*---- clock phases ------------------------------------------------------------
* Pulse sources timed as the clock generator's odd-stage outputs, 200 ps edges through 50 ohm. An
* ip/clkgen.spice instance gave the same decision times within 0.03 ns at 40 times the run time.
* ps falls at 19.5 ns and pse 0.5 ns earlier; pa from 20.1 to 39.4 ns; lat at 20.7 ns + k*40 ns
VPS   ps_s   0 PULSE({vdd} 0 19.5n 0.2n 0.2n 20.2n 40n)
VPSB  psb_s  0 PULSE(0 {vdd} 19.5n 0.2n 0.2n 20.2n 40n)
VPSE  pse_s  0 PULSE({vdd} 0 19.0n 0.2n 0.2n 20.7n 40n)
VPSEB pseb_s 0 PULSE(0 {vdd} 19.0n 0.2n 0.2n 20.7n 40n)
VPA   pa_s   0 PULSE(0 {vdd} 20.1n 0.2n 0.2n 19.1n 40n)
VPAB  pab_s  0 PULSE({vdd} 0 20.1n 0.2n 0.2n 19.1n 40n)
VLAT  lat_s  0 PULSE(0 {vdd} 20.6n 0.2n 0.2n 19.1n 40n)
RPS   ps_s   ps   50
RPSB  psb_s  psb  50
RPSE  pse_s  pse  50
RPSEB pseb_s pseb 50
RPA   pa_s   pa   50
RPAB  pab_s  pab  50
RLAT  lat_s  lat  50

*---- device under test -------------------------------------------------------
XDUT inp inn refp refn vcmi ps psb pse pseb pa pab lat q qb done vdd 0 cmp

*---- loads -------------------------------------------------------------------
* the stage encoder's inputs: q meets xor2 A, and4 C and and2 A; qb and4 C; done and2 A
XLX  q    lx2 0  0  vddl vddl lxo            sky130_fd_sc_hd__xor2_1
XLA4 pa   pa  q  pa 0    0    vddl vddl la4o sky130_fd_sc_hd__and4_2
XLA2 q    pa  0  0  vddl vddl la2o           sky130_fd_sc_hd__and2_1
XLB4 pa   pa  qb pa 0    0    vddl vddl lb4o sky130_fd_sc_hd__and4_2
XLD  done pa  0  0  vddl vddl ldo            sky130_fd_sc_hd__and2_1
VLX2 lx2 0 0

* defined SR state at the start (q = 0)
.ic v(q)=0

.control
save q lat vdd vdd#branch
*---- trip point --------------------------------------------------------------
* 12 bisection steps over 55 to 195 mV, each a decision from q = 0 read 5 ns after lat
setplot const
let lo = 0.055
let hi = 0.195
let k = 0
while k < 12
  setplot const
  let mid = (lo + hi) / 2
  alterparam v1 = $&mid
  reset
  tran 20p 25.7n
  meas tran vqend FIND v(q) AT=25.7n
  meas tran vdh FIND v(vdd) AT=1n
  if vqend > 0.5 * vdh
    setplot const
    let hi = mid
  else
    setplot const
    let lo = mid
  end
  destroy all
  let k = k + 1
end
setplot const
let trip = (lo + hi) / 2
let trip_mv = trip * 1000
echo "trip_mv = $&trip_mv"

*---- decision time -----------------------------------------------------------
* Periods at trip - 100 mV, trip + 2 mV (q must rise), trip + 100 mV and trip - 2 mV (q must
* fall). A polarity counts only if q held the other state before and crossed while lat was high.
let w1 = trip - 0.1
let w2 = trip + 0.002
let w3 = trip + 0.1
let w4 = trip - 0.002
alterparam v1 = $&w1
alterparam v2 = $&w2
alterparam v3 = $&w3
alterparam v4 = $&w4
reset
tran 20p 160n
meas tran vh FIND v(vdd) AT=1n
let vm = 0.5 * vh
meas tran tlat2 WHEN v(lat)=$&vm RISE=2
meas tran tlat4 WHEN v(lat)=$&vm RISE=4
meas tran qpre2 FIND v(q) AT=60n
meas tran qpre4 FIND v(q) AT=140n
let tq_up = 0
let tq_dn = 0
meas tran tq_up WHEN v(q)=$&vm RISE=1 TD=45n
meas tran tq_dn WHEN v(q)=$&vm FALL=1 TD=125n
meas tran isup AVG i(VDD) FROM=0 TO=160n
let power_uw = -isup * vh * 1e6
echo "power_uw = $&power_uw"
let okup = 0
let okdn = 0
let tend2 = tlat2 + 19n
let tend4 = tlat4 + 19n
if qpre2 < vm
  if tq_up > tlat2 and tq_up < tend2
    let okup = 1
    let t_up_ns = (tq_up - tlat2) * 1e9
    echo "t_up_ns = $&t_up_ns"
  end
end
if qpre4 > vm
  if tq_dn > tlat4 and tq_dn < tend4
    let okdn = 1
    let t_dn_ns = (tq_dn - tlat4) * 1e9
    echo "t_dn_ns = $&t_dn_ns"
  end
end
* a trip point at the edge of the search window was not found: no figure
let inwin = 0
if trip > 0.0555 and trip < 0.1945
  let inwin = 1
end
if okup > 0 and okdn > 0
  if inwin > 0
    let t_decide_ns = t_up_ns
    if t_dn_ns > t_up_ns
      let t_decide_ns = t_dn_ns
    end
    echo "t_decide_ns = $&t_decide_ns"
  end
end
.endc
.end
