* bilby-range model characterization: sampling-network noise
*------------------------------------------------------------------------------
* noise_sample.sp  Noise held by the sampling network
*------------------------------------------------------------------------------
* The MDAC in its sampling phase, driven from 100 ohm a side. The sample is the charge on Cs and
* Cf when pse opens, so the figure is the noise of the voltage across the capacitors, each side's
* Cs and Cf averaged (equal arrays), differential, integrated from 1 kHz to 1 THz. It is the
* stage's input-referred sampling noise. Prints sample_noise_uv.

.include $ROOT/ip/mdac.spice

*---- supply, references, input ------------------------------------------------
Vsup   vdd    0     {vdd}
Vgnd   vss    0     0
Vrp    srefp  0     1.15
Vrn    srefn  0     0.65
Vcmi   svcmi  0     0.9
Rrp    srefp  refp  10
Rrn    srefn  refn  10
Rcmi   svcmi  vcmi  10
Vin    sin    0     dc 0.9 ac 1
Rinp   sin    vinp  100
Rinn   sin    vinn  100

*---- phases: sampling ---------------------------------------------------------
Vps    ps     0     {vdd}
Vpsb   psb    0     0
Vpse   pse    0     {vdd}
Vpseb  pseb   0     0
Vpa    pa     0     0
Vpab   pab    0     {vdd}
Vsp    sp     0     0
Vspb   spb    0     {vdd}
Vsn    sn     0     0
Vsnb   snb    0     {vdd}
Vsz    sz     0     0
Vszb   szb    0     {vdd}

*---- stage --------------------------------------------------------------------
XMDAC  vinp vinn sump sumn outp outn refp refn vcmi ps psb pse pseb pa pab sp spb sn snb sz szb vdd vss mdac
* the OTA holds the outputs at the common mode while they are shorted
Vout   outp   0     0.9
* summing-node wire estimates (stage.spice)
CWSP   sump   vss   10f
CWSN   sumn   vss   10f

*---- boost stand-in for .op ---------------------------------------------------
* A .op cannot charge a boost capacitor, so each sampling switch's gate is held at its input plus
* 0.9 vdd (its measured gate drive) through 1 ohm. Each gate is reached by its schematic name (x.g)
* and its extracted one (x_g); the other name is a node of its own that nothing else touches.
Vbs1   bs1    vinp  {0.9*vdd}
Vbs2   bs2    vinp  {0.9*vdd}
Vbs3   bs3    vinn  {0.9*vdd}
Vbs4   bs4    vinn  {0.9*vdd}
Rbs1   bs1    xmdac.xssp.g  1
Rbs1x  bs1    xmdac.xssp_g  1
Rbs2   bs2    xmdac.xsfp.g  1
Rbs2x  bs2    xmdac.xsfp_g  1
Rbs3   bs3    xmdac.xssn.g  1
Rbs3x  bs3    xmdac.xssn_g  1
Rbs4   bs4    xmdac.xsfn.g  1
Rbs4x  bs4    xmdac.xsfn_g  1

*---- sampled voltage ----------------------------------------------------------
Bheld  held   0     v = 0.5*(v(xmdac.bsp) + v(xmdac.bfp)) - v(sump) - 0.5*(v(xmdac.bsn) + v(xmdac.bfn)) + v(sumn)

.control
* the default solver: KLU breaks .noise
op
noise v(held) vin dec 20 1k 1t
setplot noise2
let sample_noise_uv = 1e6*onoise_total
echo "sample_noise_uv = $&sample_noise_uv"
.endc
.end
