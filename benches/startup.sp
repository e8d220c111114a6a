* bilby-range startup: bias generator from a 100 us supply ramp
*------------------------------------------------------------------------------
* startup.sp  Bias generator start-up from a 100 us supply ramp
*------------------------------------------------------------------------------
* settle_us is the time after the supply settles (100 us) until the ib1 current stays within 2%
* of its final value. It is printed only if that final current lies within 5% of the operating
* point's and the start-up branch carries under 1% of it at the end. ib_ua, vcmi_v and
* bias_pw_mw (the block's own supply power) are read at the end of the transient.

.include $ROOT/ip/bias.spice

*---- supply ------------------------------------------------------------------
* 0 to vdd in 100 us, held to 130 us
Vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
* ammeter for the bias block's own supply current
Vmb vdd vddb 0

*---- bias block --------------------------------------------------------------
Xb ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcmi vddb 0 bias

*---- loads -------------------------------------------------------------------
* OTA ib-pin stand-ins, each through an ammeter
Vm1 d1 ib1 0
XL1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vm2 d2 ib2 0
XL2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vm3 d3 ib3 0
XL3 d3 d3 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vm4 d4 ib4 0
XL4 d4 d4 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vm5 d5 ib5 0
XL5 d5 d5 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vm6 d6 ib6 0
XL6 d6 d6 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vm7 d7 ib7 0
XL7 d7 d7 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

*---- start -------------------------------------------------------------------
* working point for the .op; from a 0 V supply the only solution is all nodes at 0
.nodeset v(xb.ng)=0.6 v(xb.pg)=0.6

.control
*---- operating point ---------------------------------------------------------
* at the full supply, the dc value of Vdd
op
let iop = i(Vm1)
set iop_s = "$&iop"
*---- ramp --------------------------------------------------------------------
* transient from the 0 V supply
save i(Vm1) i(Vmb) v(vcmi) v(vdd) @m.xb.xms1.msky130_fd_pr__nfet_01v8[id]
tran 50n 130u
let ii = i(Vm1)
let np = length(ii)
let ifin = ii[np-1]
let iopv = $iop_s
let ib_op_ua = iopv*1e6
let isu = abs(@m.xb.xms1.msky130_fd_pr__nfet_01v8[id])
let isufin = isu[np-1]
* latest time the current lies outside 2% of its final value
let outside = abs(ii - ifin) gt 0.02*abs(ifin)
let tlast = vecmax(time*outside)
let settle = (tlast - 100u)*1e6
if settle lt 0
  let settle = 0
end
let ib_ua = ifin*1e6
let vcmi_v = v(vcmi)[np-1]
let op_dev_pct = 100*abs(ifin - iopv)/abs(iopv)
let su_pct = 100*isufin/abs(ifin)
* where the reference came up: first time ib1 reaches half its final value, and the supply then
let ihalf = 0.5*ifin
meas tran t_half when i(Vm1)=$&ihalf rise=1
meas tran vdd_half find v(vdd) when i(Vm1)=$&ihalf rise=1
let t_half_us = t_half*1e6
meas tran ibias avg i(Vmb) from=120u to=130u
let bias_pw_mw = ibias*v(vdd)[np-1]*1e3
echo "ib_op_ua = $&ib_op_ua"
echo "ib_ua = $&ib_ua"
echo "vcmi_v = $&vcmi_v"
echo "bias_pw_mw = $&bias_pw_mw"
echo "startup_branch_pct = $&su_pct"
echo "t_half_us = $&t_half_us"
echo "vdd_half_v = $&vdd_half"
echo "op_dev_pct = $&op_dev_pct"
if op_dev_pct lt 5
  if su_pct lt 1
    echo "settle_us = $&settle"
  else
    echo "startup: no figure, the start-up branch still carries $&su_pct % of the reference"
  end
else
  echo "startup: no figure, the final current is $&op_dev_pct % away from the operating point"
end
.endc
.end
