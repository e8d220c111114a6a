cmp_delay: comparator decision time at 2 mV beyond its own trip point (architecture, Benches; design review R10)
* One comparator at +Vref/4 (thp = refp, thn = refn), odd-stage phases (sample on ps = p1,
* threshold on pa = p2, latch on lat = l1 = p2 delayed 0.5 ns), T = 40 ns.
* Drive: the previous OTA's closed-loop output stands as 0.9 V +/- vd/2 behind 1 kohm per side;
* references 1.15/0.65 V through 10 ohm; vcmi 0.9 V through 2 kohm with 2 pF of decoupling (the
* bias block's replica output); clock phases from pulse sources, 200 ps edges, through 50 ohm.
* Load: q, qb and done drive the kit-cell inputs they meet in the stage encoder.
*
* 1. Trip point: bisection in 12 steps of vd over 55..195 mV (125 +/- 70 mV); each step is one
*    decision from a defined SR state (q = 0), read 5 ns after lat.
* 2. One 4-period run: period 1 decides trip - 100 mV (q = 0), period 2 trip + 2 mV (q must rise),
*    period 3 trip + 100 mV (q = 1), period 4 trip - 2 mV (q must fall).
*    t_up = lat 50% to q 50% rising in period 2, t_dn the same falling in period 4.
*    A polarity's time is printed only if q held the opposite state just before the edge and
*    crossed after lat and while lat is high (else no figure: design review R10).
*    t_decide_ns = the worse polarity, printed only if both polarities gave a time and the trip
*    point lies inside the search window (not stuck at an edge).
* Clock phases come from pulse sources timed as the clock generator's odd-stage outputs: with an
* ip/clkgen.spice instance in their place (and its rated loads) one run takes about 6.5 min
* against 10 s, and that variant gave the same decision times within 0.03 ns (0.587 ns at ss_hot,
* 0.650 ns at ss_cold, 0.440 ns at tt, 0.342 ns at ff_cold, schematic).
* Also printed: trip_mv (the trip point found), t_up_ns, t_dn_ns, power_uw (comparator supply, mean
* over the 4 periods).

.include $ROOT/ip/cmp.spice

.param v1 = 0.125 v2 = 0.125 v3 = 0.125 v4 = 0.125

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

* --- input: previous OTA output, 1 kohm a side; vd changes during pa, when the sampling switches are open ---
VIP inp_s 0 PWL(0 {0.9+v1/2} 25n {0.9+v1/2} 25.2n {0.9+v2/2} 65n {0.9+v2/2} 65.2n {0.9+v3/2} 105n {0.9+v3/2} 105.2n {0.9+v4/2})
VIN inn_s 0 PWL(0 {0.9-v1/2} 25n {0.9-v1/2} 25.2n {0.9-v2/2} 65n {0.9-v2/2} 65.2n {0.9-v3/2} 105n {0.9-v3/2} 105.2n {0.9-v4/2})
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
save q lat vdd vdd#branch
* --- 1. trip point by bisection ---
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

* --- 2. decision time, both polarities ---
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
