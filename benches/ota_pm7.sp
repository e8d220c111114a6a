* bilby-range ota_pm7: ota_pm with stage 7's own load
*------------------------------------------------------------------------------
* ota_pm7.sp  Stage 7's OTA loop gain with its own load
*------------------------------------------------------------------------------
* The network, figures and operating-point check of ota_pm.sp, with stage 7's load in place of a
* next stage: the final comparator sampling and the converter core's nine 75 fF units a side.

.include $ROOT/ip/ota.spice
.include $ROOT/ip/mdac.spice
.include $ROOT/ip/cmp.spice
.include $ROOT/ip/link.spice

.param tper=40n

*---- supply and sources ------------------------------------------------------
Vsup vdd 0 {vdd}
Vgnd vss 0 0

* references
Vrp  srefp 0 1.15
Vrn  srefn 0 0.65
Rrp  srefp refp 10
Rrn  srefn refn 10
* vcmi, decoupled
Vcmi svcmi 0 0.9
Rcmi svcmi vcmi 10
* bias sinks
Iib  ib vss 10u
* previous stage at 0.9 V
Vin  sin   0 0.9
Rinp sin   vinp 100
Rinn sin   vinn 100

*---- this stage's phases -----------------------------------------------------
* 50 ohm, 200 ps edges; in amplification at t = 0, and so in .op and .ac
* pa (and sz, DAC code 0) high 19.4 ns; ps 18.8 ns; pse falls 0.5 ns before ps; 0.7 ns gaps
Vpa   spa   0 pulse({vdd} 0 19n 0.2n 0.2n 20.2n {tper})
Vpab  spab  0 pulse(0 {vdd} 19n 0.2n 0.2n 20.2n {tper})
* early amplification phase
Vpae  spae  0 pulse({vdd} 0 18.5n 0.2n 0.2n 20.7n {tper})
Vpaeb spaeb 0 pulse(0 {vdd} 18.5n 0.2n 0.2n 20.7n {tper})
Vsz   ssz   0 pulse({vdd} 0 19n 0.2n 0.2n 20.2n {tper})
Vszb  sszb  0 pulse(0 {vdd} 19n 0.2n 0.2n 20.2n {tper})
Vps   sps   0 pulse(0 {vdd} 19.5n 0.2n 0.2n 18.8n {tper})
Vpsb  spsb  0 pulse({vdd} 0 19.5n 0.2n 0.2n 18.8n {tper})
Vpe   spe   0 pulse(0 {vdd} 19.5n 0.2n 0.2n 18.3n {tper})
Vpeb  speb  0 pulse({vdd} 0 19.5n 0.2n 0.2n 18.3n {tper})
Rpa   spa   pa   50
Rpab  spab  pab  50
Rpae  spae  pae  50
Rpaeb spaeb paeb 50
Rsz   ssz   sz   50
Rszb  sszb  szb  50
Rps   sps   ps   50
Rpsb  spsb  psb  50
Rpe   spe   pse  50
Rpeb  speb  pseb 50

*---- next stage's phases -----------------------------------------------------
* sampling, DAC selects off
Vhi shi 0 {vdd}
Rhi shi hi 50
Rlo vss lo 50

*---- this stage --------------------------------------------------------------
* MDAC, OTA and loop break
XMDAC vinp vinn sump sumn outp outn refp refn vcmi ps psb pse pseb pa pab lo hi lo hi sz szb vdd vss mdac
XOTA  sumn sump oap oan refp refn ib ps psb pae paeb vdd vss ota
Vbkp  outp oap dc 0 ac 0
Vbkn  outn oan dc 0 ac 0
Ibkp  vss outp dc 0 ac 0
Ibkn  vss outn dc 0 ac 0
* wire estimates
CWSP  sump vss 10f
CWSN  sumn vss 10f
* code-line estimates to vss: a floating node breaks the .op
XLNK  outp outn vss vss vss link

*---- load --------------------------------------------------------------------
* final comparator, sampling
XCMP8 outp outn vcmi vcmi vcmi hi lo hi lo lo hi lo q8 qb8 d8 vdd vss cmp
.nodeset v(q8)=0 v(qb8)={vdd}
* the core's dummy load
XDLp1 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp2 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp3 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp4 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp5 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp6 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp7 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp8 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp9 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn1 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn2 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn3 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn4 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn5 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn6 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn7 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn8 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn9 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97

*---- boost stand-in for .op --------------------------------------------------
* A .op cannot charge a boost capacitor. Each closed bootstrapped switch gets its gate held at its
* input plus 0.9 vdd through 1 ohm for the .op and .ac runs, and 1e15 ohm for the transient.
* each gate by its schematic name (x.g) and its extracted one (x_g)
Vbf1  bf1 outp {0.9*vdd}
Rbf1  bf1 xmdac.xfbp.g 1
Rbf1x bf1 xmdac.xfbp_g 1
Vbf2  bf2 outn {0.9*vdd}
Rbf2  bf2 xmdac.xfbn.g 1
Rbf2x bf2 xmdac.xfbn_g 1

*---- DC paths for .op --------------------------------------------------------
* Summing nodes and control node touch only capacitors and open switches: 10 Mohm bench-only paths
* set their .op (across each Cf, and vctrl to v(vbn) + output CM - (refp + refn)/2).
RDCP sump       outp 10meg
RDCN sumn       outn 10meg
Bcm  cm vss v = v(xota.vbn) + 0.5*(v(oap) + v(oan)) - 0.5*(v(refp) + v(refn))
RDCC xota.vctrl cm   10meg
* control node's ac ground, common-mode run
CVG  xota.vctrl vss 1e-18

.control
set units=degrees
save oap oan outp outn sump sumn xota.vctrl xota.vbn i(vbkp) i(vbkn) i(vsup)

*---- operating point at mid swing --------------------------------------------
op
let ocm_op = 0.5*(v(oap) + v(oan))
let ctl_op = v(xota.vctrl)

*---- differential loop gain, Tian's method -----------------------------------
* loop broken at the OTA outputs, a series source and a shunt source a side
*   Tv = (1 - v1)/v1, Ti = i2/(1 - i2), T = (Tv Ti - 1)/(Tv + Ti + 2)
* pm_deg is 180 + phase(T) where |T| = 1; a0_db is the OTA's own gain in place at 1 kHz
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

*---- common-mode loop --------------------------------------------------------
* The loop closes inside the OTA: T_cm = Zo/Zc - 1 from the outputs' common-mode impedance with
* the control node free (Zc) and at ac ground by 1 uF (Zo).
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

*---- gain at the swing ends --------------------------------------------------
* outputs held 0.25 V a side off 0.9 V; a0_min_db is the worse sign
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

*---- operating-point check ---------------------------------------------------
* transient against the .op
alter rbf1 = 1e15
alter rbf1x = 1e15
alter rbf2 = 1e15
alter rbf2x = 1e15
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
