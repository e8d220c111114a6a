* bilby-range bsw_stress: device voltages of the MDAC's bootstrapped switches
*------------------------------------------------------------------------------
* bsw_stress.sp  Device voltages of the bootstrapped switches in use
*------------------------------------------------------------------------------
* Limit 1.95 V on |Vgs|, |Vgd| and |Vds|: SkyWater SKY130 PDK documentation, Device Details,
* sections 1.8V NMOS FET, 1.8V low-VT NMOS FET and 1.8V PMOS FET, Spice Model Information
* (Operating Voltages where SPICE models are valid). The probes name the schematic's inner
* nets (xs1.xmdac.xssp.g); on a flat extracted stage they are xs1.xmdac_xssp_g.

.include $ROOT/ip/ota.spice
.include $ROOT/ip/mdac.spice
.include $ROOT/ip/cmp.spice
.include $ROOT/ip/clkgen.spice
.include $ROOT/ip/bias.spice
.include $ROOT/ip/stage.spice
.include $ROOT/ip/link.spice

*---- supply ------------------------------------------------------------------
Vsup vdd 0 {vdd}
Vgnd vss 0 0

*---- input -------------------------------------------------------------------
* Each sampling phase tracks 0.5 V and then 0.6 V differential, both ends of the swing and the
* over-range. The periods amplify -0.6, -0.6 and +0.6 V, and the first is not kept.
Vsp sinp 0 pwl(0 0.65 10n 0.65 10.2n 0.60 25n 0.60 25.2n 0.65 50n 0.65 50.2n 0.60
+ 65n 0.60 65.2n 1.15 90n 1.15 90.2n 1.20)
Vsn sinn 0 pwl(0 1.15 10n 1.15 10.2n 1.20 25n 1.20 25.2n 1.15 50n 1.15 50.2n 1.20
+ 65n 1.20 65.2n 0.65 90n 0.65 90.2n 0.60)
Rsp sinp vinp 100
Rsn sinn vinn 100

*---- references --------------------------------------------------------------
Vrp srefp 0 1.15
Vrn srefn 0 0.65
Rrp srefp refp 10
Rrn srefn refn 10

*---- clock -------------------------------------------------------------------
Vck sclk 0 pulse(0 {vdd} 0 200p 200p 19.8n 40n)
Rck sclk clk 50

*---- stage 1 -----------------------------------------------------------------
XCLK  clk p1 p1b p1e p1eb p2 p2b p2e p2eb l1 l2 dclk vdd vss clkgen
XBIAS ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcmi vdd vss bias
XS1   vinp vinn o1p o1n refp refn vcmi ib1 p1 p1b p1e p1eb p2 p2b p2e p2eb l1 s1c1 s1c0 vdd vss stage
XL1   o1p o1n s1c1 s1c0 vss link

*---- common-mode start -------------------------------------------------------
* Bench only, closed in the operating point alone: the control node is tied to the level its
* switched-capacitor loop settles to, so the outputs start at their common mode.
Bcm  cmi vss v = v(xs1.xota.vbn) + 0.5*(v(o1p) + v(o1n)) - 0.5*(v(refp) + v(refn))
Vcmi scmi 0 pwl(0 1 1p 0)
Scmi xs1.xota.vctrl cmi scmi 0 swcmi
.model swcmi sw vt=0.5 vh=0.1 ron=10meg roff=1e15

*---- loads -------------------------------------------------------------------
* unused bias outputs, ib-pin diodes
XMB2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB5 ib5 ib5 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB6 ib6 ib6 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB7 ib7 ib7 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 2's sampling input
XDLp1 o1p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp2 o1p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp3 o1p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp4 o1p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp5 o1p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp6 o1p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp7 o1p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp8 o1p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp9 o1p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn1 o1n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn2 o1n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn3 o1n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn4 o1n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn5 o1n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn6 o1n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn7 o1n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn8 o1n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn9 o1n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97

* phase nets: wiring and six more stages' gates
CWP1   p1   vss 300f
CWP1B  p1b  vss 300f
CWP1E  p1e  vss 300f
CWP1EB p1eb vss 300f
CWP2   p2   vss 300f
CWP2B  p2b  vss 300f
CWP2E  p2e  vss 300f
CWP2EB p2eb vss 300f
CSP1   p1   vss 600f
CSP1B  p1b  vss 600f
CSP1E  p1e  vss 600f
CSP1EB p1eb vss 600f
CSP2   p2   vss 600f
CSP2B  p2b  vss 600f
CSP2E  p2e  vss 600f
CSP2EB p2eb vss 600f
CWL1   l1   vss 100f

*---- device voltages ---------------------------------------------------------
.control
option klu
save vinp vinn o1p o1n refp p1 p1b p2 p2b vdd vss xs1.sp xs1.spb xs1.sn xs1.snb
save xs1.xmdac.bsp xs1.xmdac.bfp xs1.xmdac.bsn xs1.xmdac.bfn
save xs1.xmdac.xssp.g xs1.xmdac.xssp.t xs1.xmdac.xssp.x xs1.xmdac.xssp.p xs1.xmdac.xssp.m xs1.xmdac.xssp.n
save xs1.xmdac.xsfp.g xs1.xmdac.xsfp.t xs1.xmdac.xsfp.x xs1.xmdac.xsfp.p xs1.xmdac.xsfp.m xs1.xmdac.xsfp.n
save xs1.xmdac.xssn.g xs1.xmdac.xssn.t xs1.xmdac.xssn.x xs1.xmdac.xssn.p xs1.xmdac.xssn.m xs1.xmdac.xssn.n
save xs1.xmdac.xsfn.g xs1.xmdac.xsfn.t xs1.xmdac.xsfn.x xs1.xmdac.xsfn.p xs1.xmdac.xsfn.m xs1.xmdac.xsfn.n
save xs1.xmdac.xfbp.g xs1.xmdac.xfbp.t xs1.xmdac.xfbp.x xs1.xmdac.xfbp.p xs1.xmdac.xfbp.m xs1.xmdac.xfbp.n
save xs1.xmdac.xfbn.g xs1.xmdac.xfbn.t xs1.xmdac.xfbn.x xs1.xmdac.xfbn.p xs1.xmdac.xfbn.m xs1.xmdac.xfbn.n
save xs1.xmdac.xdpp.g xs1.xmdac.xdpp.t xs1.xmdac.xdpp.x xs1.xmdac.xdpp.p xs1.xmdac.xdpp.m xs1.xmdac.xdpp.n
save xs1.xmdac.xdnn.g xs1.xmdac.xdnn.t xs1.xmdac.xdnn.x xs1.xmdac.xdnn.p xs1.xmdac.xdnn.m xs1.xmdac.xdnn.n
* 10 ps steps for edges tens of picoseconds long. The first period charges every boost capacitor
* and is not kept: the figures cover the second and third periods and the edges after them.
tran 10p 123n 40n 10p

* switches and their port nets
set switches = ( xssp           xsfp           xssn           xsfn           xfbp           xfbn           xdpp           xdnn           )
set anets    = ( vinp           vinp           vinn           vinn           o1p            o1n            refp           refp           )
set bnets    = ( xs1.xmdac.bsp  xs1.xmdac.bfp  xs1.xmdac.bsn  xs1.xmdac.bfn  xs1.xmdac.bfp  xs1.xmdac.bfn  xs1.xmdac.bsp  xs1.xmdac.bsn  )
set psnets   = ( p1             p1             p1             p1             p2             p2             xs1.sp         xs1.sn         )
set psbnets  = ( p1b            p1b            p1b            p1b            p2b            p2b            xs1.spb        xs1.snb        )
set panets   = ( p2             p2             p2             p2             p1             p1             p1             p1             )
let nswitches = 8

* mdac_bsw device terminals
set devices  = ( ms   mpt  mpg  mna  mnx  mpp  mnp1 mnp2 mng1 mng2 mng3 mnk  mpk  )
set drains   = ( a    vdd  g    x    x    p    p    p    g    n    m    vdd  m    )
set gates    = ( g    g    p    g    pa   m    m    g    t    vdd  psb  ps   psb  )
set sources  = ( b    t    t    a    vss  vdd  x    x    n    m    vss  m    vdd  )
set bulks    = ( vss  t    t    vss  vss  vdd  vss  vss  vss  vss  vss  vss  vdd  )
let ndevices = 13

* every pair is counted, so that a missing vector prints no figure
let npairs = 0
let nexpected = 4 * nswitches * ndevices
let vmax_v = 0
let vgb_max_v = 0
let env = 0 * time
set worst = "none"

let k = 1
while k <= nswitches
  set sw = $switches[$&k]
  let a = v($anets[$&k])
  let b = v($bnets[$&k])
  let ps = v($psnets[$&k])
  let psb = v($psbnets[$&k])
  let pa = v($panets[$&k])
  let g = v(xs1.xmdac.{$sw}.g)
  let t = v(xs1.xmdac.{$sw}.t)
  let x = v(xs1.xmdac.{$sw}.x)
  let p = v(xs1.xmdac.{$sw}.p)
  let m = v(xs1.xmdac.{$sw}.m)
  let n = v(xs1.xmdac.{$sw}.n)
  let swmax = 0
  set swworst = "none"

  let j = 1
  while j <= ndevices
    set dev = $devices[$&j]
    set nd = $drains[$&j]
    set ng = $gates[$&j]
    set ns = $sources[$&j]
    set nb = $bulks[$&j]

    let w = abs($ng - $ns)
    let npairs = npairs + (length(w) gt 0)
    let env = (env + w + abs(env - w)) / 2
    if vecmax(w) gt swmax
      let swmax = vecmax(w)
      set swworst = "$dev vgs"
    end
    unlet w

    let w = abs($ng - $nd)
    let npairs = npairs + (length(w) gt 0)
    let env = (env + w + abs(env - w)) / 2
    if vecmax(w) gt swmax
      let swmax = vecmax(w)
      set swworst = "$dev vgd"
    end
    unlet w

    let w = abs($nd - $ns)
    let npairs = npairs + (length(w) gt 0)
    let env = (env + w + abs(env - w)) / 2
    if vecmax(w) gt swmax
      let swmax = vecmax(w)
      set swworst = "$dev vds"
    end
    unlet w

    let w = abs($ng - $nb)
    let npairs = npairs + (length(w) gt 0)
    if vecmax(w) gt vgb_max_v
      let vgb_max_v = vecmax(w)
    end
    unlet w

    let j = j + 1
  end

  echo "$sw peak $&swmax V at $swworst"
  if swmax gt vmax_v
    let vmax_v = swmax
    set worst = "{$sw}.$swworst"
  end
  unlet a b ps psb pa g t x p m n
  let k = k + 1
end

* time above the limit, any device
let n1 = length(time) - 1
let n2 = length(time) - 2
let dt = time[1,n1] - time[0,n2]
let t_over_ns = 1e9 * mean(pos(env[0,n2] - 1.95) * dt) * length(dt)

if npairs = nexpected
  echo "worst: $worst"
  echo "vmax_v = $&vmax_v"
  echo "t_over_ns = $&t_over_ns"
  echo "vgb_max_v = $&vgb_max_v"
else
  echo "missing vectors: $&npairs of $&nexpected device voltages read, no figures"
end
.endc
.end
