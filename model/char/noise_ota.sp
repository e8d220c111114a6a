* bilby-range model characterization: OTA noise in the amplification network
*------------------------------------------------------------------------------
* noise_ota.sp  OTA noise, closed loop, next stage as load
*------------------------------------------------------------------------------
* One stage in amplification (code 0) drives the next stage sampling its output, the network of
* benches/ota_pm.sp with the loop closed. The figure is what the next stage holds: the voltage
* across its Cs and Cf (averaged, differential), integrated from 1 kHz to 1 THz. That includes the
* next stage's own sampling noise, which char.py takes out in quadrature (noise_sample.sp) before
* it refers the rest to this stage's input through the stage gain. The bench-only dc paths are
* transconductors, which carry no noise, so that no resistor across Cf adds its own kT/C to the
* figure. Prints held_noise_uv.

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
Iibx   ibx    vss   10u
* previous stage's output, cut off by the open sampling switches
Vin    sin    0     dc 0.9 ac 1
Rinp   sin    vinp  100
Rinn   sin    vinn  100

*---- phases: this stage amplifies, the next one samples -----------------------
Vhi    hi     0     {vdd}
Vlo    lo     0     0

*---- this stage ---------------------------------------------------------------
XMDAC  vinp  vinn  sump  sumn  outp outn refp refn vcmi lo hi lo hi hi lo lo hi lo hi hi lo vdd vss mdac
XOTA   sumn  sump  outp  outn  refp refn ib   lo   hi   hi lo vdd vss ota
* wire estimates (stage.spice): summing nodes 10 fF
CWSP   sump   vss   10f
CWSN   sumn   vss   10f
XLNK   outp  outn  vss   vss   vss  link

*---- load: the next stage sampling this stage's output ------------------------
XNMDAC outp  outn  nsump nsumn nop  non  refp refn vcmi hi lo hi lo lo hi lo hi lo hi lo hi vdd vss mdac
XNOTA  nsumn nsump nop   non   refp refn ibx  hi   lo   lo hi vdd vss ota
CWNSP  nsump  vss   10f
CWNSN  nsumn  vss   10f
XNLNK  nop   non   vss   vss   vss  link
* the next stage's comparators sampling, latch in reset
XCMPH  outp  outn  refp  refn  vcmi hi lo hi lo lo hi lo qh qbh dh vdd vss cmp
XCMPL  outp  outn  refn  refp  vcmi hi lo hi lo lo hi lo ql qbl dl vdd vss cmp
.nodeset v(qh)=0 v(qbh)={vdd} v(ql)=0 v(qbl)={vdd}

*---- boost stand-in for .op ---------------------------------------------------
* A .op cannot charge a boost capacitor, so each closed bootstrapped switch has its gate held at
* its input plus 0.9 vdd through 1 ohm, by its schematic name (x.g) and its extracted one (x_g)
Vbf1   bf1    outp  {0.9*vdd}
Vbf2   bf2    outn  {0.9*vdd}
Rbf1   bf1    xmdac.xfbp.g   1
Rbf1x  bf1    xmdac.xfbp_g   1
Rbf2   bf2    xmdac.xfbn.g   1
Rbf2x  bf2    xmdac.xfbn_g   1
Vbs1   bs1    outp  {0.9*vdd}
Vbs2   bs2    outp  {0.9*vdd}
Vbs3   bs3    outn  {0.9*vdd}
Vbs4   bs4    outn  {0.9*vdd}
Rbs1   bs1    xnmdac.xssp.g  1
Rbs1x  bs1    xnmdac.xssp_g  1
Rbs2   bs2    xnmdac.xsfp.g  1
Rbs2x  bs2    xnmdac.xsfp_g  1
Rbs3   bs3    xnmdac.xssn.g  1
Rbs3x  bs3    xnmdac.xssn_g  1
Rbs4   bs4    xnmdac.xsfn.g  1
Rbs4x  bs4    xnmdac.xsfn_g  1

*---- noiseless dc paths for .op -----------------------------------------------
* 10 Mohm across each Cf, and from each control node to v(vbn) + output CM - (refp + refn)/2
GDCP   sump   outp  sump  outp  1e-7
GDCN   sumn   outn  sumn  outn  1e-7
Bcm    cm     vss   v = v(xota.vbn) + 0.5*(v(outp) + v(outn)) - 0.5*(v(refp) + v(refn))
GDCC   xota.vctrl  cm   xota.vctrl  cm   1e-7
Bcmx   cmx    vss   v = v(xnota.vbn) + 0.5*(v(nop) + v(non)) - 0.5*(v(refp) + v(refn))
GDCX   xnota.vctrl cmx  xnota.vctrl cmx  1e-7

*---- held voltage -------------------------------------------------------------
Bheld  held   0     v = 0.5*(v(xnmdac.bsp) + v(xnmdac.bfp)) - v(nsump) - 0.5*(v(xnmdac.bsn) + v(xnmdac.bfn)) + v(nsumn)

.control
* the default solver: KLU breaks .noise
op
noise v(held) vin dec 20 1k 1t
setplot noise2
let held_noise_uv = 1e6*onoise_total
echo "held_noise_uv = $&held_noise_uv"
.endc
.end
