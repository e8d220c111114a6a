* bilby-range model characterization: stage 7's OTA noise with its own load
*------------------------------------------------------------------------------
* noise_ota7.sp  Stage 7's OTA noise, closed loop, its own load
*------------------------------------------------------------------------------
* noise_ota.sp with stage 7's load in place of a next stage: the final comparator sampling and
* the converter core's nine 75 fF units a side (benches/ota_pm7.sp with the loop closed). No
* stage holds this output, so the figure is the differential output noise itself, integrated from
* 1 kHz to 1 THz, and char.py refers it to the stage input. The bench-only dc paths are noiseless
* transconductors. Prints ota_noise_out_uv.

.include $ROOT/ip/ota.spice
.include $ROOT/ip/mdac.spice
.include $ROOT/ip/cmp.spice
.include $ROOT/ip/link.spice

*---- supply and sources -------------------------------------------------------
Vsup   vdd    0     {vdd}
Vgnd   vss    0     0
Vrp    srefp  0     1.15
Vrn    srefn  0     0.65
Vcmi   svcmi  0     0.9
Rrp    srefp  refp  10
Rrn    srefn  refn  10
Rcmi   svcmi  vcmi  10
* the bias block sinks 10 uA from each OTA's ib pin
Iib    ib     vss   10u
* previous stage's output, cut off by the open sampling switches
Vin    sin    0     dc 0.9 ac 1
Rinp   sin    vinp  100
Rinn   sin    vinn  100

*---- phases: this stage amplifies, the final comparator samples ---------------
Vhi    hi     0     {vdd}
Vlo    lo     0     0

*---- this stage ---------------------------------------------------------------
XMDAC  vinp  vinn  sump  sumn  outp outn refp refn vcmi lo hi lo hi hi lo lo hi lo hi hi lo vdd vss mdac
XOTA   sumn  sump  outp  outn  refp refn ib   lo   hi   hi lo vdd vss ota
* wire estimates (stage.spice): summing nodes 10 fF
CWSP   sump   vss   10f
CWSN   sumn   vss   10f
XLNK   outp  outn  vss   vss   vss  link

*---- load: the final comparator and the dummy units ---------------------------
XCMP8  outp  outn  vcmi  vcmi  vcmi hi lo hi lo lo hi lo q8 qb8 d8 vdd vss cmp
.nodeset v(q8)=0 v(qb8)={vdd}
XDLp1  outp vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp2  outp vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp3  outp vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp4  outp vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp5  outp vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp6  outp vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp7  outp vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp8  outp vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLp9  outp vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn1  outn vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn2  outn vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn3  outn vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn4  outn vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn5  outn vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn6  outn vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn7  outn vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn8  outn vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XDLn9  outn vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97

*---- boost stand-in for .op ---------------------------------------------------
* A .op cannot charge a boost capacitor, so each closed bootstrapped switch has its gate held at
* its input plus 0.9 vdd through 1 ohm, by its schematic name (x.g) and its extracted one (x_g)
Vbf1   bf1    outp  {0.9*vdd}
Vbf2   bf2    outn  {0.9*vdd}
Rbf1   bf1    xmdac.xfbp.g   1
Rbf1x  bf1    xmdac.xfbp_g   1
Rbf2   bf2    xmdac.xfbn.g   1
Rbf2x  bf2    xmdac.xfbn_g   1

*---- noiseless dc paths for .op -----------------------------------------------
* 10 Mohm across each Cf, and from the control node to v(vbn) + output CM - (refp + refn)/2
GDCP   sump   outp  sump  outp  1e-7
GDCN   sumn   outn  sumn  outn  1e-7
Bcm    cm     vss   v = v(xota.vbn) + 0.5*(v(outp) + v(outn)) - 0.5*(v(refp) + v(refn))
GDCC   xota.vctrl  cm   xota.vctrl  cm   1e-7

.control
* the default solver: KLU breaks .noise
op
noise v(outp, outn) vin dec 20 1k 1t
setplot noise2
let ota_noise_out_uv = 1e6*onoise_total
echo "ota_noise_out_uv = $&ota_noise_out_uv"
.endc
.end
