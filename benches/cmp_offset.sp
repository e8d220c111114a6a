cmp_offset: comparator threshold error against +Vref/4 (architecture, Benches; design review R1, R3)
* One comparator at +Vref/4 (thp = refp, thn = refn), odd-stage phases (sample on ps = p1,
* threshold on pa = p2, latch on lat = l1 = p2 delayed 0.5 ns), T = 40 ns; the same drive, clocks
* and loads as cmp_delay.
* Trip point: bisection in 12 steps of the differential input vd over 55..195 mV (125 +/- 70 mV,
* 0.03 mV resolution); each step is one sampling phase and one decision from a defined SR state
* (q = 0), read 5 ns after lat. A trip point outside the window ends at its edge (|error| = 70 mV,
* beyond the row's 60 mV).
* Prints thr_err_mv = trip_mv - 125 (signed, mV) and trip_mv.
* signoff runs it with 30 seeded mismatch samples at tt; each sample keeps its draw across the
* alterparam/reset steps of the search.

.include $ROOT/ip/cmp.spice

.param v1 = 0.125

* --- supplies: the comparator's own, and one for the bench-side loads ---
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* --- references and vcmi ---
VRP refp_s 0 1.15
RRP refp_s refp 10
VRN refn_s 0 0.65
RRN refn_s refn 10
VCM vcmi_s 0 0.9
RCM vcmi_s vcmi 2k
CCM vcmi 0 2p

* --- input: previous OTA output, 1 kohm a side ---
VIP inp_s 0 {0.9+v1/2}
VIN inn_s 0 {0.9-v1/2}
RIP inp_s inp 1k
RIN inn_s inn 1k

* --- clock phases (odd stage), 200 ps edges, 50 ohm ---
* ps high at t = 0 (tracking from the start), falls 19.5 ns; pse falls 0.5 ns earlier;
* pa rises 20.1 ns (0.4 ns gap), falls 39.4 ns (0.3 ns before ps rises again at 39.9 ns);
* lat = pa delayed 0.5 ns: 50% at 20.7 ns + k*40 ns.
VPS ps_s 0 PULSE({vdd} 0 19.5n 0.2n 0.2n 20.2n 40n)
VPSB psb_s 0 PULSE(0 {vdd} 19.5n 0.2n 0.2n 20.2n 40n)
VPSE pse_s 0 PULSE({vdd} 0 19.0n 0.2n 0.2n 20.7n 40n)
VPSEB pseb_s 0 PULSE(0 {vdd} 19.0n 0.2n 0.2n 20.7n 40n)
VPA pa_s 0 PULSE(0 {vdd} 20.1n 0.2n 0.2n 19.1n 40n)
VPAB pab_s 0 PULSE({vdd} 0 20.1n 0.2n 0.2n 19.1n 40n)
VLAT lat_s 0 PULSE(0 {vdd} 20.6n 0.2n 0.2n 19.1n 40n)
RPS ps_s ps 50
RPSB psb_s psb 50
RPSE pse_s pse 50
RPSEB pseb_s pseb 50
RPA pa_s pa 50
RPAB pab_s pab 50
RLAT lat_s lat 50

* --- device under test ---
XDUT inp inn refp refn vcmi ps psb pse pseb pa pab lat q qb done vdd 0 cmp

* --- loads as in the stage encoder: q (hi) meets xor2 A, and4 C, and2 A; qb meets and4 C; done meets and2 A ---
XLX q lx2 0 0 vddl vddl lxo sky130_fd_sc_hd__xor2_1
XLA4 pa pa q pa 0 0 vddl vddl la4o sky130_fd_sc_hd__and4_2
XLA2 q pa 0 0 vddl vddl la2o sky130_fd_sc_hd__and2_1
XLB4 pa pa qb pa 0 0 vddl vddl lb4o sky130_fd_sc_hd__and4_2
XLD done pa 0 0 vddl vddl ldo sky130_fd_sc_hd__and2_1
VLX2 lx2 0 0

* defined SR state at the start (q = 0)
.ic v(q)=0

.control
save q vdd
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
