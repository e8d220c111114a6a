*------------------------------------------------------------------------------
* mdac.spice  Flip-around MDAC with bootstrapped signal switches
*------------------------------------------------------------------------------
* In amplification v(outp) - v(outn) = 2 vin - D Vref. Cf returns outp to sump, so sump drives the
* OTA's inverting input.

*---- transmission gate -------------------------------------------------------
* minimum L: least on-resistance per gate charge
.subckt mdac_tg a b c cb vdd vss wn=4 wp=4
XMN a c  b vss sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP a cb b vdd sky130_fd_pr__pfet_01v8     W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends mdac_tg

*---- bootstrapped switch -----------------------------------------------------
* Closes a to b while ps is high. The feedback and DAC switches connect their own phase to ps and
* psb, and the stage's sampling phase to pa.
* Gate to substrate reaches vin + V (about 3.06 V at 1.9 V) on MS, MNA, MNP2 and MNG1's gate.
* The highest device voltage is MNG3's drain-source, 1.94 V at ff_cold (bsw_stress). At ss, 1.9 V,
* -20 C the refp DAC switches' MNX sees 1.97 V gate-drain, as the DAC selects overshoot the rails.
* pfet bodies: MPT and MPG at t in their own n-well, MPP and MPK at vdd
.subckt mdac_bsw a b ps psb pa vdd vss wms=16
* MS: 16 um samples (78 ohm at ss_hot), 4 um in feedback and refp DAC switches
XMS a g b vss sky130_fd_pr__nfet_01v8_lvt W={wms} L=0.15 ad={0.29*wms} as={0.29*wms} pd={2*(wms+0.29)} ps={2*(wms+0.29)}

*---- boost capacitor ---------------------------------------------------------
* 4 x 75 fF units: V about 0.9 vdd
XCB1 t x sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCB2 t x sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCB3 t x sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCB4 t x sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97

*---- recharge and boost ------------------------------------------------------
* CB recharged within 1 mV in about 4 ns
XMPT vdd g  t   t   sky130_fd_pr__pfet_01v8     W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 um: g within 10% of its boost 0.55 ns after ps rises at ss_cold (0.7 ns with 2 um)
XMPG g   p  t   t   sky130_fd_pr__pfet_01v8     W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lifts x to the input while g is high
XMNA x   g  a   vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* x to vss only during pa, never while MNA still connects it to the input
XMNX x   pa vss vss sky130_fd_pr__nfet_01v8     W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

*---- MPG's gate --------------------------------------------------------------
* Gated by m, not ps, so that p falls only after the head start (x dipped below vss otherwise).
XMPP  p m vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP1 p m x   vss sky130_fd_pr__nfet_01v8 W=2   L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
* holds p at x while g is high, so MPG sees V, not vin + V
XMNP2 p g x   vss sky130_fd_pr__nfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

*---- discharge stack and head start ------------------------------------------
* MNG1 gated by t, not vdd: shares the drop from g with MNG2 on the turn-off edge
XMNG1 g   t   n   vss sky130_fd_pr__nfet_01v8 W=6  L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNG2 n   vdd m   vss sky130_fd_pr__nfet_01v8 W=6  L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* g near vss about 0.2 ns after ps starts to fall
XMNG3 m   psb vss vss sky130_fd_pr__nfet_01v8 W=6  L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 10 um: slows the DAC select's edge, less kick past the rails
XMNK  vdd ps  m   vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58
* MPK holds m at vdd while ps is high; 4 um, the widest the drawn cell holds
XMPK  m   psb vdd vdd sky130_fd_pr__pfet_01v8 W=4  L=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
* about 25 fF on m: holds the boost's kick off MNG3's drain
XMCM  vss m   vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends mdac_bsw

.subckt mdac inp inn sump sumn outp outn refp refn vcmi ps psb pse pseb pa pab sp spb sn snb sz szb vdd vss
*---- capacitors --------------------------------------------------------------
* 75 fF units: 5.97 um drawn, 6.12 um with the model's 0.15 um, 2 fF/um2
* Cs, p side
XCSP1 sump bsp sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCSP2 sump bsp sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCSP3 sump bsp sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCSP4 sump bsp sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
* Cf, p side
XCFP1 sump bfp sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCFP2 sump bfp sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCFP3 sump bfp sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCFP4 sump bfp sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
* Cs, n side
XCSN1 sumn bsn sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCSN2 sumn bsn sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCSN3 sumn bsn sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCSN4 sumn bsn sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
* Cf, n side
XCFN1 sumn bfn sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCFN2 sumn bfn sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCFN3 sumn bfn sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCFN4 sumn bfn sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97

*---- sampling switches (ps) --------------------------------------------------
* 41 to 78 ohm over the corners, flat within 5% over the swing
XSSP inp bsp ps psb pa vdd vss mdac_bsw
XSFP inp bfp ps psb pa vdd vss mdac_bsw
XSSN inn bsn ps psb pa vdd vss mdac_bsw
XSFN inn bfn ps psb pa vdd vss mdac_bsw

*---- top-plate switches (pse) ------------------------------------------------
* part of the sampling time constant; injection is signal-independent at vcmi
* 8/8 um to vcmi: back from 200 mV away within the phase at ss_cold
XTP sump vcmi pse pseb vdd vss mdac_tg wn=8  wp=8
XTN sumn vcmi pse pseb vdd vss mdac_tg wn=8  wp=8
* differential short 48/48 um: sample lag 0.40 ns at ss_cold
XTD sump sumn pse pseb vdd vss mdac_tg wn=48 wp=48

*---- output reset (ps) -------------------------------------------------------
* 2/2 um: about 1 kohm discharges 1.2 pF a side in a few ns out of 19 ns
XRST outp outn ps psb vdd vss mdac_tg wn=2 wp=2

*---- flip-around feedback (pa) -----------------------------------------------
* bootstrapped on pa, 4 um: about 220 ohm with Cf, a zero far above crossover
XFBP outp bfp pa pab ps vdd vss mdac_bsw wms=4
XFBN outn bfn pa pab ps vdd vss mdac_bsw wms=4

*---- DAC (sp, sn, sz) --------------------------------------------------------
* to refn and vcmi: 4/4 um gates, about 300 ohm into 300 fF at tt
* to refp: bootstrapped, where only the pfet of a plain gate would conduct
XDPP refp bsp sp spb ps vdd vss mdac_bsw wms=4
XDPN bsn refn sp spb vdd vss mdac_tg wn=4 wp=4
XDNP bsp refn sn snb vdd vss mdac_tg wn=4 wp=4
XDNN refp bsn sn snb ps vdd vss mdac_bsw wms=4
XDZP bsp vcmi sz szb vdd vss mdac_tg wn=4 wp=4
XDZN bsn vcmi sz szb vdd vss mdac_tg wn=4 wp=4
.ends mdac
