* bilby-range ota_pm: OTA loop gain in the amplification-phase network with the next stage as load
*
* Architecture: Benches (row ota_pm), Budgets (OTA load), Timing; design review R4 and R6.
*
* Network (one odd stage in amplification, the next stage sampling its output):
*   this stage's MDAC with pa on, ps and pse off, sz on (DAC code 0: Cs bottom plates at vcmi), and
*   its OTA (inp = sumn, inn = sump, as stage.spice wires it); the CMFB refresh capacitors sit
*   across the outputs (cmr = ps off).
*   Load on each output (this side of the loop break, the "load side"): the next stage's MDAC
*   sampling (ps, pse on: Cs + Cf = 600 fF through its sampling switches, top plates at vcmi), the
*   next stage's two comparators sampling (ps, pse on: C1 + C2 = 100 fF a side each through their
*   switches), 150 fF of estimated wiring to ground, and 10 fF on each summing node (as in
*   stage.spice). The next stage's OTA is there too (its gates load the next summing nodes), in
*   its idle phase: outputs shorted by the next MDAC, CMFB refreshing.
*   Sources: references 1.15 V / 0.65 V through 10 ohm, the previous stage's output (this MDAC's
*   input) at 0.9 V through 100 ohm a side, phases through 50 ohm with 200 ps edges.
*   The 10 uA sinks on the ib pins and the vcmi source stand for the bias block (ideal, bench
*   only).
*
* Loop break (Tian's method): a series voltage source and a shunt current source at each OTA
* output, between the OTA port (oap, oan: the driver side, which carries the OTA's own CMFB
* capacitors) and the rest of the network (outp, outn: the load side). Two .ac runs:
*   run 1: series sources ac +1 / -1 (differential), shunt sources off: v1 = differential half of
*          v(outp) - v(outn);
*   run 2: shunt sources ac +1 / -1 into outp / outn, series sources off: i2 = differential half of
*          the series sources' currents;
*   Tv = (1 - v1)/v1, Ti = i2/(1 - i2), T = (Tv*Ti - 1)/(Tv + Ti + 2)   (positive at DC).
*   ugf_mhz: frequency where |T| = 1; pm_deg = 180 + phase(T) there.
* a0_db: the OTA's own DC gain, v(oap,oan)/v(sumn,sump) at 1 kHz in run 1 (the loop is broken,
*   so this is the amplifier in place with its real load and bias; the 10 Mohm paths only
*   load the summing nodes), at mid swing;
* a0_min_db: the same with the OTA outputs held +/-0.25 V a side off the 0.9 V common mode (DC
*   values on the series break sources, opposite signs), the worse sign.
*
* Common-mode loop (cm_pm_deg). The CMFB loop (outputs -> CMFB capacitors -> control node ->
* CMFB half of the bottom current sources -> outputs) closes inside the OTA cell, so the output
* break above does not open it. It is measured from the outputs' common-mode impedance instead
* (Blackman): a common-mode ac current into both outputs gives Zc with the loop working, and Zo
* with the control node held at ac ground by a bench-only 1 uF capacitor (same operating point);
* T_cm = Zo/Zc - 1, cm_pm_deg = 180 + phase(T_cm) where |T_cm| = 1. Holding the node at ground
* also loads the outputs with the full CMFB capacitance instead of its share left by the node's
* swing (about 60 fF more on about 1.3 pF a side), so T_cm reads a few per cent low; the phase
* at crossover moves by about a degree. The CMFB loop is meaningful at DC here because the
* bench's DC model of the refresh capacitors (below) closes it at DC as the switched capacitors
* do over many periods; above about 100 kHz the capacitors, not the 10 Mohm path, carry it.
*
* Operating point (design review R4). The summing nodes and the CMFB control node touch only
* capacitors and open switches, so .op needs DC paths there (bench only):
*   across each Cf (summing node to the output it returns): the DC state of flip-around feedback;
*   from the control node to the level the refresh capacitors' charge sets over many periods:
*     v(ctrl) = v(nominal bias) + (output common mode - (v(refp) + v(refn))/2).
*   They are 10 Mohm, not the 1 Tohm of the plan: the off switches on these nodes leak (off
*   transmission gates, junctions), about 0.1 to a few Gohm in all, and a 1 Tohm path lost to
*   them (first try: output common mode 0.21 V in .op, 170 mV off the transient). 10 Mohm
*   dominates the leakage (error about 1 mV) and is still far above the capacitors' impedance
*   above 1 MHz (300 fF: 5 kohm at 100 MHz, the loop crossover), so pm_deg, ugf_mhz and
*   cm_pm_deg do not see it; a0 is a ratio of the OTA's own output and input, unaffected.
*   The nominal bias (the node that the refresh capacitors sample against during cmr) and the
*   control node are internal nets of the OTA, reached by name (xota.vbn, xota.vctrl).
* Check: a transient of this same network with this stage's phases toggling (sample, amplify;
* the CMFB refreshing every period) for 12 periods, started from that .op; at the end of the last
* amplification phase the output common mode and the control level must lie within 10 mV of the
* .op values. If not, pm_deg is not printed and the row fails. op_err_mv prints the larger
* difference.

.include $ROOT/ip/ota.spice
.include $ROOT/ip/mdac.spice
.include $ROOT/ip/cmp.spice
.include $ROOT/ip/link.spice

.param tper=40n

Vsup vdd 0 {vdd}
Vgnd vss 0 0

* references 1.15 V and 0.65 V through 10 ohm each
Vrp srefp 0 1.15
Vrn srefn 0 0.65
Rrp srefp refp 10
Rrn srefn refn 10
* vcmi stands for the bias block's decoupled output (10 ohm)
Vcmi svcmi 0 0.9
Rcmi svcmi vcmi 10
* the bias block sinks 10 uA from each OTA's ib pin (ideal sinks stand for its NMOS mirrors)
Iib ib vss 10u
Iibx ibx vss 10u
* previous stage's output, zero differential at 0.9 V, through 100 ohm a side
Vin sin 0 0.9
Rinp sin vinp 100
Rinn sin vinn 100

* --- this stage's phases, 50 ohm, 200 ps edges; at t = 0 (and so in .op and .ac) in amplification
* pa (and sz, DAC code 0) high 19.4 ns; ps 18.8 ns; pse falls 0.5 ns before ps; 0.7 ns gaps
Vpa spa 0 pulse({vdd} 0 19n 0.2n 0.2n 20.2n {tper})
Vpab spab 0 pulse(0 {vdd} 19n 0.2n 0.2n 20.2n {tper})
* pae: the early amplification phase, falls 0.5 ns before pa
Vpae spae 0 pulse({vdd} 0 18.5n 0.2n 0.2n 20.7n {tper})
Vpaeb spaeb 0 pulse(0 {vdd} 18.5n 0.2n 0.2n 20.7n {tper})
Vsz ssz 0 pulse({vdd} 0 19n 0.2n 0.2n 20.2n {tper})
Vszb sszb 0 pulse(0 {vdd} 19n 0.2n 0.2n 20.2n {tper})
Vps sps 0 pulse(0 {vdd} 19.5n 0.2n 0.2n 18.8n {tper})
Vpsb spsb 0 pulse({vdd} 0 19.5n 0.2n 0.2n 18.8n {tper})
Vpe spe 0 pulse(0 {vdd} 19.5n 0.2n 0.2n 18.3n {tper})
Vpeb speb 0 pulse({vdd} 0 19.5n 0.2n 0.2n 18.3n {tper})
Rpa spa pa 50
Rpab spab pab 50
Rpae spae pae 50
Rpaeb spaeb paeb 50
Rsz ssz sz 50
Rszb sszb szb 50
Rps sps ps 50
Rpsb spsb psb 50
Rpe spe pse 50
Rpeb speb pseb 50
* --- the next stage's phases, held in its sampling phase; DAC selects of both stages off
Vhi shi 0 {vdd}
Rhi shi hi 50
Rlo vss lo 50

* --- this stage: MDAC in amplification (code 0), OTA; the loop broken at the OTA outputs
XMDAC vinp vinn sump sumn outp outn refp refn vcmi ps psb pse pseb pa pab lo hi lo hi sz szb vdd vss mdac
XOTA sumn sump oap oan refp refn ib ps psb pae paeb vdd vss ota
Vbkp outp oap dc 0 ac 0
Vbkn outn oan dc 0 ac 0
Ibkp vss outp dc 0 ac 0
Ibkn vss outn dc 0 ac 0
* wire estimates (stage.spice): summing nodes 10 fF, outputs 150 fF to the next stage
CWSP sump vss 10f
CWSN sumn vss 10f
* this network has no code lines: their wire estimates go to vss, as a floating node breaks the .op
XLNK outp outn vss vss vss link

* --- load: the next stage sampling this stage's output
XNMDAC outp outn nsump nsumn nop non refp refn vcmi hi lo hi lo lo hi lo hi lo hi lo hi vdd vss mdac
XNOTA nsumn nsump nop non refp refn ibx hi lo lo hi vdd vss ota
CWNSP nsump vss 10f
CWNSN nsumn vss 10f
XNLNK nop non vss vss vss link
* the next stage's comparators (+Vref/4 and -Vref/4) sampling, latch in reset (lat low)
XCMPH outp outn refp refn vcmi hi lo hi lo lo hi lo qh qbh dh vdd vss cmp
XCMPL outp outn refn refp vcmi hi lo hi lo lo hi lo ql qbl dl vdd vss cmp
.nodeset v(qh)=0 v(qbh)={vdd} v(ql)=0 v(qbl)={vdd}

* --- bench-only DC stand-in for the boost of each closed bootstrapped switch (mdac_bsw)
* A .op cannot charge a boost capacitor, so a bootstrapped switch would sit at its unboosted gate
* level (about vdd - 2 Vt) and read kilohms in the .ac runs. Each closed one gets its gate held at
* its input plus 0.9 vdd (its measured gate drive) through 1 ohm for the .op and .ac runs; before
* the R4 transient the 1 ohm is altered to 1e15 ohm, so that the transient runs the real boost.
Vbf1 bf1 outp {0.9*vdd}
Rbf1 bf1 xmdac.xfbp.g 1
Vbf2 bf2 outn {0.9*vdd}
Rbf2 bf2 xmdac.xfbn.g 1
* the next stage's four input sampling switches (closed: it samples this stage's output)
Vbs1 bs1 outp {0.9*vdd}
Rbs1 bs1 xnmdac.xssp.g 1
Vbs2 bs2 outp {0.9*vdd}
Rbs2 bs2 xnmdac.xsfp.g 1
Vbs3 bs3 outn {0.9*vdd}
Rbs3 bs3 xnmdac.xssn.g 1
Vbs4 bs4 outn {0.9*vdd}
Rbs4 bs4 xnmdac.xsfn.g 1

* --- bench-only DC paths (10 Mohm), see the header
RDCP sump outp 10meg
RDCN sumn outn 10meg
Bcm cm vss v = v(xota.vbn) + 0.5*(v(oap) + v(oan)) - 0.5*(v(refp) + v(refn))
RDCC xota.vctrl cm 10meg
Bcmx cmx vss v = v(xnota.vbn) + 0.5*(v(nop) + v(non)) - 0.5*(v(refp) + v(refn))
RDCX xnota.vctrl cmx 10meg
* ac ground for the control node in the common-mode open-loop run (1 aF otherwise)
CVG xota.vctrl vss 1e-18

.control
set units=degrees
save oap oan outp outn sump sumn xota.vctrl xota.vbn i(vbkp) i(vbkn) i(vsup)

* --- operating point at mid swing
op
let ocm_op = 0.5*(v(oap) + v(oan))
let ctl_op = v(xota.vctrl)

* --- differential loop gain, Tian's method
alter vbkp acmag = 1
alter vbkn acmag = -1
ac dec 20 1k 10g
let v1 = 0.5*(v(outp) - v(outn))
let a0v = (v(oap) - v(oan))/(v(sumn) - v(sump))
alter vbkp acmag = 0
alter vbkn acmag = 0
alter ibkp acmag = 1
alter ibkn acmag = -1
ac dec 20 1k 10g
let i2 = 0.5*(i(vbkp) - i(vbkn))
let tv = (1 - ac1.v1)/ac1.v1
let ti = i2/(1 - i2)
let tdm = (tv*ti - 1)/(tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = cph(tdm)
meas ac ugf_hz when tdm_db=0 fall=1
meas ac ph_ugf find tdm_ph at=ugf_hz
let pm = 180 + ph_ugf
let ugf_mhz = ugf_hz/1e6
let a0_mid = db(ac1.a0v[0])
set pm_s = "$&pm"
set ugf_s = "$&ugf_mhz"
set a0_s = "$&a0_mid"

* --- common-mode loop: outputs' common-mode impedance, loop working and control node grounded
alter ibkp acmag = 1
alter ibkn acmag = 1
ac dec 20 1k 10g
let zc = 0.5*(v(outp) + v(outn))
alter cvg = 1e-6
ac dec 20 1k 10g
let zo = 0.5*(v(outp) + v(outn))
let tcm = zo/ac3.zc - 1
let tcm_db = db(tcm)
let tcm_ph = cph(tcm)
meas ac cm_ugf_hz when tcm_db=0 fall=1
meas ac cm_ph find tcm_ph at=cm_ugf_hz
let cm_pm = 180 + cm_ph
set cmpm_s = "$&cm_pm"
alter cvg = 1e-18
alter ibkp acmag = 0
alter ibkn acmag = 0

* --- gain at the swing ends: OTA outputs +/-0.25 V a side off 0.9 V, both signs
alter vbkp dc = -0.25
alter vbkn dc = 0.25
op
alter vbkp acmag = 1
alter vbkn acmag = -1
ac dec 2 1k 10k
let a_pos = db((v(oap) - v(oan))/(v(sumn) - v(sump)))
let ap0 = a_pos[0]
set ap_s = "$&ap0"
alter vbkp dc = 0.25
alter vbkn dc = -0.25
op
ac dec 2 1k 10k
let a_neg = db((v(oap) - v(oan))/(v(sumn) - v(sump)))
let a0_min = a_neg[0]
if $ap_s < a0_min
  let a0_min = $ap_s
end
set a0min_s = "$&a0_min"
alter vbkp dc = 0
alter vbkn dc = 0
alter vbkp acmag = 0
alter vbkn acmag = 0

* --- R4 check: the same network's transient steady state against the .op
alter rbf1 = 1e15
alter rbf2 = 1e15
alter rbs1 = 1e15
alter rbs2 = 1e15
alter rbs3 = 1e15
alter rbs4 = 1e15
tran 0.1n 498n
let ocm_t = 0.5*(v(oap) + v(oan))
meas tran ocm_tr find ocm_t at=498n
meas tran ctl_tr find v(xota.vctrl) at=498n
let e1 = abs(ocm_tr - op1.ocm_op)
let e2 = abs(ctl_tr - op1.ctl_op)
let op_err = e1
if e2 > e1
  let op_err = e2
end
let op_err_mv = op_err*1000

echo "op_err_mv = $&op_err_mv"
echo "ugf_mhz = $ugf_s"
echo "a0_db = $a0_s"
echo "a0_min_db = $a0min_s"
echo "cm_pm_deg = $cmpm_s"
if op_err_mv < 10
  echo "pm_deg = $pm_s"
else
  echo "op check failed: no pm_deg"
end
.endc
.end
