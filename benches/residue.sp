* bilby-range residue: first stage loaded by the second, trip-point search and staircase
*------------------------------------------------------------------------------
* residue.sp  First-stage residue over a staircase, with its own trip points
*------------------------------------------------------------------------------

.include $ROOT/ip/ota.spice
.include $ROOT/ip/mdac.spice
.include $ROOT/ip/cmp.spice
.include $ROOT/ip/bias.spice
.include $ROOT/ip/stage.spice
.include $ROOT/ip/link.spice

*---- supply and references ---------------------------------------------------
Vsup vdd   0 {vdd}
Vgnd vss   0 0
Vrp  srefp 0 1.15
Vrn  srefn 0 0.65
Rrp  srefp refp 10
Rrn  srefn refn 10

*---- input -------------------------------------------------------------------
* set once a period by the control block
Vsp sinp 0 dc 0.9
Vsn sinn 0 dc 0.9
Rsp sinp vinp 100
Rsn sinn vinn 100

*---- clock phases ------------------------------------------------------------
* Pulse sources timed as the clock generator's outputs at typical, 200 ps edges through 50 ohm
* (0.5 ns early-phase lead, 0.4 ns gap, latch clocks 0.5 ns after their phase)
.param tper=40n
.param half={tper/2}
Vp1    sp1   0 pulse({vdd} 0 {half-0.5n} 0.2n 0.2n {half+0.2n} {tper})
Vp1b   sp1b  0 pulse(0 {vdd} {half-0.5n} 0.2n 0.2n {half+0.2n} {tper})
Vp1e   sp1e  0 pulse({vdd} 0 {half-1.0n} 0.2n 0.2n {half+0.7n} {tper})
Vp1eb  sp1eb 0 pulse(0 {vdd} {half-1.0n} 0.2n 0.2n {half+0.7n} {tper})
Vp2    sp2   0 pulse(0 {vdd} {half+0.1n} 0.2n 0.2n {half-0.9n} {tper})
Vp2b   sp2b  0 pulse({vdd} 0 {half+0.1n} 0.2n 0.2n {half-0.9n} {tper})
Vp2e   sp2e  0 pulse(0 {vdd} {half+0.1n} 0.2n 0.2n {half-1.4n} {tper})
Vp2eb  sp2eb 0 pulse({vdd} 0 {half+0.1n} 0.2n 0.2n {half-1.4n} {tper})
Vl1    sl1   0 pulse(0 {vdd} {half+0.6n} 0.2n 0.2n {half-0.9n} {tper})
Vl2    sl2   0 pulse(0 {vdd} 0.4n 0.2n 0.2n {half-1.1n} {tper})
Rp1    sp1   p1   50
Rp1b   sp1b  p1b  50
Rp1e   sp1e  p1e  50
Rp1eb  sp1eb p1eb 50
Rp2    sp2   p2   50
Rp2b   sp2b  p2b  50
Rp2e   sp2e  p2e  50
Rp2eb  sp2eb p2eb 50
Rl1    sl1   l1   50
Rl2    sl2   l2   50
* phase wiring estimates
CWP1   p1   vss 300f
CWP1B  p1b  vss 300f
CWP1E  p1e  vss 300f
CWP1EB p1eb vss 300f
CWP2   p2   vss 300f
CWP2B  p2b  vss 300f
CWP2E  p2e  vss 300f
CWP2EB p2eb vss 300f

*---- stage 1 and its load ----------------------------------------------------
XBIAS ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcmi vdd vss bias
XS1   vinp vinn o1p o1n refp refn vcmi ib1 p1 p1b p1e p1eb p2 p2b p2e p2eb l1 s1c1 s1c0 vdd vss stage
XS2   o1p  o1n  o2p o2n refp refn vcmi ib2 p2 p2b p2e p2eb p1 p1b p1e p1eb l2 s2c1 s2c0 vdd vss stage
XL1   o1p o1n s1c1 s1c0 vss link
XL2   o2p o2n s2c1 s2c0 vss link
* unused bias outputs, ib-pin diodes
XMB3  ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4  ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB5  ib5 ib5 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB6  ib6 ib6 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB7  ib7 ib7 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stage 2's load, a sampling input
XDLp1 o2p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp2 o2p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp3 o2p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp4 o2p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp5 o2p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp6 o2p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp7 o2p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp8 o2p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp9 o2p vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn1 o2n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn2 o2n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn3 o2n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn4 o2n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn5 o2n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn6 o2n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn7 o2n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn8 o2n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn9 o2n vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97

.control
option klu trtol=15
save vdd sinp sinn o1p o1n p1e p2e s1c1 s1c0

*---- sample plan -------------------------------------------------------------
* Sample 0 warms up. Samples 1 to 14 bisect the two comparators' own trip points, +Vref/4 on odd
* samples and -Vref/4 on even ones, seven steps each over 125 +/- 50 mV (4 sigma of the trip
* points' spread under mismatch), to 0.8 mV. Samples 15 to 42 are the counted levels: 24 across
* the range, then 2 mV below and above each trip point found.
let jfirst = 15
let jlast = 42
let hlo = 0.075
let hhi = 0.175
let llo = -0.175
let lhi = -0.075
let step = 0.1/128
let vnow = 0

*---- run, one pause a period -------------------------------------------------
* At 25 ns into a period stage 1 has decided that period's sample and its switches are open,
* so the code is read and the next sample's level is set.
let j = 0
stop when time > 25n
tran 0.05n 1720n 0 1n
while j lt jlast
  let n = length(time)
  let code1 = v(s1c1)[n-1] gt v(vdd)[n-1]/2
  let code0 = v(s1c0)[n-1] gt v(vdd)[n-1]/2
  if (j ge 1) and (j lt jfirst)
    if j % 2 eq 1
      if code1 eq 1
        let hhi = vnow
      else
        let hlo = vnow
      end
    else
      if (code1 eq 1) or (code0 eq 1)
        let lhi = vnow
      else
        let llo = vnow
      end
    end
  end

  let jn = j + 1
  if jn lt jfirst
    if jn % 2 eq 1
      let vnow = (hlo + hhi)/2
    else
      let vnow = (llo + lhi)/2
    end
  else
    let i = jn - jfirst
    let trip_h = (hlo + hhi)/2
    let trip_l = (llo + lhi)/2
    if i lt 24
      let vnow = -0.5 + (i + 0.5)/24
    end
    if i eq 24
      let vnow = trip_h - 0.002
    end
    if i eq 25
      let vnow = trip_h + 0.002
    end
    if i eq 26
      let vnow = trip_l - 0.002
    end
    if i eq 27
      let vnow = trip_l + 0.002
    end
  end

  delete all
  alter vsp dc = 0.9 + vnow/2
  alter vsn dc = 0.9 - vnow/2
  let j = j + 1
  let tnext = 25e-9 + j*40e-9
  if j lt jlast
    stop when time > $&tnext
  end
  resume
end

*---- trip points and record --------------------------------------------------
* A search that ended next to its window's edge did not find the trip point, so the levels beside
* it are not beside it: the record is not written and the post script fails.
let trip_hi_mv = 1000*(hlo + hhi)/2
let trip_lo_mv = 1000*(llo + lhi)/2
echo "trip_hi_mv = $&trip_hi_mv"
echo "trip_lo_mv = $&trip_lo_mv"
let edge = (hlo lt 0.075 + step) or (hhi gt 0.175 - step) or (llo lt -0.175 + step) or (lhi gt -0.075 - step)
if edge eq 1
  echo "trip search ended at its window's edge: no record"
else
  linearize sinp sinn o1p o1n p1e p2e s1c1 s1c0
  set wr_singlescale
  set wr_vecnames
  option numdgt=7
  wrdata residue.dat sinp sinn o1p o1n p1e p2e s1c1 s1c0
end
.endc
.end
