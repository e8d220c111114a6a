*------------------------------------------------------------------------------
* ota.spice  Folded-cascode OTA with switched-capacitor CMFB
*------------------------------------------------------------------------------

*---- transmission gate -------------------------------------------------------
* minimum L: least on-resistance per gate charge
.subckt ota_tg a b c cb vdd vss wn=1 wp=1
XMN a c  b vss sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP a cb b vdd sky130_fd_pr__pfet_01v8     W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends ota_tg

.subckt ota inp inn outp outn refp refn ib cmr cmrb cmc cmcb vdd vss

*---- bias from ib (10 uA) ----------------------------------------------------
* ib diode near weak inversion: ib node 0.62 V at ss_cold, 0.85 V at ff_cold
XPI    ib    ib    vdd  vdd sky130_fd_pr__pfet_01v8 W=40   L=0.5 nf=4 ad=11.6   as=11.6   pd=82.32 ps=82.32
* copies of ib into the vbn and vbnc diodes
XPI2   vbn   ib    vdd  vdd sky130_fd_pr__pfet_01v8 W=40   L=0.5 nf=4 ad=11.6   as=11.6   pd=82.32 ps=82.32
XPI3   vbnc  ib    vdd  vdd sky130_fd_pr__pfet_01v8 W=40   L=0.5 nf=4 ad=11.6   as=11.6   pd=82.32 ps=82.32
* vbn wide-swing diode: XNB is the 4/1 mirror unit, XNBC at M7's density
XNBC   vbn   vbnc  nbx  vss sky130_fd_pr__nfet_01v8 W=2    L=0.5 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XNB    nbx   vbn   vss  vss sky130_fd_pr__nfet_01v8 W=4    L=1   nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
* vbnc: about 0.25 V of drain voltage on every mirror unit and on the tail
XNC    vbnc  vbnc  vss  vss sky130_fd_pr__nfet_01v8 W=0.75 L=2   nf=1 ad=0.2175 as=0.2175 pd=2.08  ps=2.08
* vbpc: M3 keeps about 0.3 V of drain voltage
XNS1   vbpc  vbn   vss  vss sky130_fd_pr__nfet_01v8 W=4    L=1   nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
XPC    vbpc  vbpc  vdd  vdd sky130_fd_pr__pfet_01v8 W=1.5  L=1   nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
* vbp: 20 uA into a wide-swing pMOS diode at the densities of M3 and M5
XNS2C  vbp   vbnc  ns2x vss sky130_fd_pr__nfet_01v8 W=4    L=0.5 nf=2 ad=1.16   as=1.16   pd=9.16  ps=9.16
XNS2   ns2x  vbn   vss  vss sky130_fd_pr__nfet_01v8 W=4    L=1   nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  m=2 mult=2
XPDC   vbp   vbpc  pdx  vdd sky130_fd_pr__pfet_01v8 W=20   L=0.5 nf=4 ad=5.8    as=5.8    pd=42.32 ps=42.32
XPD    pdx   vbp   vdd  vdd sky130_fd_pr__pfet_01v8 W=20   L=1   nf=2 ad=5.8    as=5.8    pd=41.16 ps=41.16

*---- core --------------------------------------------------------------------
* Repeated mirror units are one kit device with m and mult: the current is exactly m units', and
* mult scales the kit's mismatch draw to the group's area. The two sides keep separate draws.
* tail: 32 mirror units, 320 uA for slewing and gm
XM0    tail  vbn   vss  vss sky130_fd_pr__nfet_01v8     W=4   L=1   nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=32 mult=32
* input pair: gm/Id about 16 at 160 uA; gate about 65 fF keeps beta near 0.43
XM1    fn    inp   tail vss sky130_fd_pr__nfet_01v8_lvt W=48  L=0.3 nf=8  ad=13.92 as=13.92 pd=100.6 ps=100.6
XM2    fp    inn   tail vss sky130_fd_pr__nfet_01v8_lvt W=48  L=0.3 nf=8  ad=13.92 as=13.92 pd=100.6 ps=100.6
* pMOS sources: 220 uA, L = 1 um for the fold-node resistance
XM3P   fp    vbp   vdd  vdd sky130_fd_pr__pfet_01v8     W=220 L=1   nf=22 ad=63.8  as=63.8  pd=452.8 ps=452.8
XM3N   fn    vbp   vdd  vdd sky130_fd_pr__pfet_01v8     W=220 L=1   nf=22 ad=63.8  as=63.8  pd=452.8 ps=452.8
* pMOS cascodes: 60 uA near weak inversion, outp reaches 1.15 V at 1.7 V; fold pole near 3x crossover
XM5P   outp  vbpc  fp   vdd sky130_fd_pr__pfet_01v8     W=60  L=0.5 nf=12 ad=17.4  as=17.4  pd=127   ps=127
XM5N   outn  vbpc  fn   vdd sky130_fd_pr__pfet_01v8     W=60  L=0.5 nf=12 ad=17.4  as=17.4  pd=127   ps=127
* nMOS cascodes at XNBC's density
XM7P   outp  vbnc  xp   vss sky130_fd_pr__nfet_01v8     W=12  L=0.5 nf=6  ad=3.48  as=3.48  pd=27.48 ps=27.48
XM7N   outn  vbnc  xn   vss sky130_fd_pr__nfet_01v8     W=12  L=0.5 nf=6  ad=3.48  as=3.48  pd=27.48 ps=27.48
* bottom sources: 3 fixed units and 3 on vctrl a side, 60 uA; 0.35 mS of control gm a side
XM9P   xp    vbn   vss  vss sky130_fd_pr__nfet_01v8     W=4   L=1   nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=3  mult=3
XM10P  xp    vctrl vss  vss sky130_fd_pr__nfet_01v8     W=4   L=1   nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=3  mult=3
XM9N   xn    vbn   vss  vss sky130_fd_pr__nfet_01v8     W=4   L=1   nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=3  mult=3
XM10N  xn    vctrl vss  vss sky130_fd_pr__nfet_01v8     W=4   L=1   nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=3  mult=3

*---- switched-capacitor CMFB -------------------------------------------------
* 25 fF units, each its own instance. Cc always across output and vctrl; Cr samples refp or refn
* against vbn during cmr and sits beside Cc during cmc, so the output common mode settles at the
* references' mean.
* Cc, Cr: 50 fF a side each, 60% of the output common mode reaches vctrl
XCCP1  vctrl outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCCP2  vctrl outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCRP1  rbp   rap  sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCRP2  rbp   rap  sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCCN1  vctrl outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCCN2  vctrl outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCRN1  rbn   ran  sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCRN2  rbn   ran  sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39

* refresh during cmr; 1/1 um keeps the injection onto vctrl small
XSRAP  rap  refp  cmr  cmrb vdd vss ota_tg wn=1 wp=1
XSRBP  rbp  vbn   cmr  cmrb vdd vss ota_tg wn=1 wp=1
XSRAN  ran  refn  cmr  cmrb vdd vss ota_tg wn=1 wp=1
XSRBN  rbn  vbn   cmr  cmrb vdd vss ota_tg wn=1 wp=1

* Cr across output and vctrl during cmc, the early amplification phase, so that Cr leaves the
* outputs before the stage's switches open and kick their common mode
XSOAP  rap  outp  cmc  cmcb vdd vss ota_tg wn=1 wp=1
XSOBP  rbp  vctrl cmc  cmcb vdd vss ota_tg wn=1 wp=1
XSOAN  ran  outn  cmc  cmcb vdd vss ota_tg wn=1 wp=1
XSOBN  rbn  vctrl cmc  cmcb vdd vss ota_tg wn=1 wp=1
.ends ota
