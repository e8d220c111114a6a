* bilby-range cmp_offset: comparator threshold error against +Vref/4
*------------------------------------------------------------------------------
* cmp_offset.sp  Comparator threshold error against +Vref/4
*------------------------------------------------------------------------------
* thr_err_mv is trip_mv - 125, signed. A trip point outside the search window ends at its edge,
* 70 mV off, beyond the row's 60 mV. Each mismatch sample keeps its draw across the alterparam
* and reset steps of the search.

.include $ROOT/ip/cmp.spice

.param v1 = 0.125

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
* previous OTA output, 1 kohm a side
VIP inp_s 0 {0.9+v1/2}
VIN inn_s 0 {0.9-v1/2}
RIP inp_s inp 1k
RIN inn_s inn 1k

*---- clock phases ------------------------------------------------------------
* odd-stage timing, 200 ps edges through 50 ohm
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
save q vdd
*---- trip point --------------------------------------------------------------
* 12 bisection steps over 55 to 195 mV (0.03 mV), each a decision from q = 0 read 5 ns after lat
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
let trip_mv = 1000 * (lo + hi) / 2
let thr_err_mv = trip_mv - 125
echo "trip_mv = $&trip_mv"
echo "thr_err_mv = $&thr_err_mv"
.endc
.end
