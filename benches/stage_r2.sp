* bilby-range stage_r2: a stage whose comparators are held in the impossible state (1, 0)
*------------------------------------------------------------------------------
* stage_r2.sp  Stage held in the impossible comparator state (1, 0)
*------------------------------------------------------------------------------
* With the input at +0.3 V (code 10 on its own) the stage must act as for code 01. Printed over
* four amplification phases after start-up:
*   r2_ref_charge_pc   largest |charge| from refp's source in one amplification phase, pC
*   r2_res_err_mv      largest |residue - 2 vin| at the end of amplification, mV
*   r2_sel_lead_ns     largest lead of sz's rise over dd's (both comparators done), ns; <= 0 is right

.include $ROOT/ip/ota.spice
.include $ROOT/ip/mdac.spice
.include $ROOT/ip/cmp.spice
.include $ROOT/ip/clkgen.spice
.include $ROOT/ip/bias.spice
.include $ROOT/ip/stage.spice
.include $ROOT/ip/link.spice

.param tper=40n vin=0.3

*---- supply, input and references --------------------------------------------
Vsup vdd   0 {vdd}
Vgnd vss   0 0
Vsp  sinp  0 {0.9+vin/2}
Vsn  sinn  0 {0.9-vin/2}
Rsp  sinp  vinp 100
Rsn  sinn  vinn 100
Vrp  srefp 0 1.15
Vrn  srefn 0 0.65
Rrp  srefp refp 10
Rrn  srefn refn 10

*---- clock -------------------------------------------------------------------
Vck sclk 0 pulse(0 {vdd} 0 200p 200p {tper/2-200p} {tper})
Rck sclk clk 50

*---- converter front ---------------------------------------------------------
XCLK  clk p1 p1b p1e p1eb p2 p2b p2e p2eb l1 l2 dclk vdd vss clkgen
XBIAS ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcmi vdd vss bias
XS1   vinp vinn o1p o1n refp refn vcmi ib1 p1 p1b p1e p1eb p2 p2b p2e p2eb l1 s1c1 s1c0 vdd vss stage
XS2   o1p  o1n  o2p o2n refp refn vcmi ib2 p2 p2b p2e p2eb p1 p1b p1e p1eb l2 s2c1 s2c0 vdd vss stage
* routes
XL1   o1p o1n s1c1 s1c0 vss link
XL2   o2p o2n s2c1 s2c0 vss link
* unused bias outputs, ib-pin diodes
XMB3  ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4  ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB5  ib5 ib5 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB6  ib6 ib6 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB7  ib7 ib7 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stage 2's load
XDLP1 o2p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLP2 o2p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLP3 o2p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLN1 o2n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLN2 o2n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLN3 o2n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97

*---- forced state ------------------------------------------------------------
* bench sources overpower stage 1's SR-latch outputs through 50 ohm: hi = 1, lo = 0
Vfh  fh 0 {vdd}
Vfl  fl 0 0
Rfh  fh xs1.hi  50
Rfhb fl xs1.hib 50
Rfl  fl xs1.lo  50
Rflb fh xs1.lob 50

.control
set num_threads=1
option klu
save vinp vinn o1p o1n xs1.sz xs1.dd vrp#branch
tran 0.05n 400n 0 0.2n
let vres_w = v(o1p) - v(o1n)
let vin_w = v(vinp) - v(vinn)
let q = 0
let e = 0
let lead = -1
let k = 5
while k < 9
  let t1 = k * 40n + 21n
  let t2 = k * 40n + 39n
  meas tran qk integ i(vrp) from=$&t1 to=$&t2
  meas tran vres find vres_w at=$&t2
  meas tran vi find vin_w at=$&t2
  meas tran tsz when v(xs1.sz)=0.9 rise=1 from=$&t1
  meas tran tdd when v(xs1.dd)=0.9 rise=1 from=$&t1
  if abs(qk) > q
    let q = abs(qk)
  end
  if abs(vres - 2 * vi) > e
    let e = abs(vres - 2 * vi)
  end
  if (tdd - tsz) > lead
    let lead = tdd - tsz
  end
  let k = k + 1
end
let qpc = q * 1e12
let emv = e * 1e3
let leadns = lead * 1e9
echo "r2_ref_charge_pc = $&qpc"
echo "r2_res_err_mv = $&emv"
echo "r2_sel_lead_ns = $&leadns"
.endc
.end
