*------------------------------------------------------------------------------
* mdac.spice  Flip-around MDAC with bootstrapped signal switches
*------------------------------------------------------------------------------
* Per side Cs = Cf = 300 fF, four 75 fF units each. The units' top plates are the summing nodes.
* Sampling (ps): the bottom plates follow the input and the summing nodes sit at vcmi through the
* pse switches, which open first. Amplification (pa): Cf flips to the output and Cs goes to the
* DAC level, so v(outp) - v(outn) = 2 vin - D Vref. Cf returns outp to sump, so sump drives the
* OTA's inverting input. Switches whose channel follows the signal or sits at refp are
* bootstrapped; a bootstrapped switch recharges in the phase in which it is off.

*---- transmission gate ---------------------------------------------------------
* a--b closed while c is high; minimum L for the least on-resistance per gate charge
.subckt mdac_tg a b c cb vdd vss wn=4 wp=4
XMN a c b vss sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP a cb b vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends mdac_tg

*---- bootstrapped switch -------------------------------------------------------
* a--b closed while ps is high (a = the input, b = a bottom plate). Its ports
* are named for the sampling switches; the feedback and DAC switches connect their own on-phase to
* ps/psb and their off phase (the stage's sampling phase ps) to pa.
* One nfet_01v8_lvt (MS) whose gate g is driven to v(a) + about 0.9 vdd while ps is high, so its
* on-resistance hardly depends on the input level. The boost capacitor CB (top t, bottom x) is
* charged to vdd from the supply while the stage amplifies (pa: x to vss, t to vdd through MPT);
* on ps it is placed between the input and the gate, so the input only lifts its bottom plate.
* x goes to vss only while pa, so that it is never grounded while MNA still connects it to the
* input (ps and pa never overlap).
* Node m follows ps: MNK and MPK hold it at vdd while ps is high, MNG3 at vss otherwise. It gates
* the inverter MPP/MNP1 that drives MPG's gate p, and it is the foot of the stack MNG1, MNG2, MNG3
* that pulls g down.
* Turn-on (ps rises): m rises first and lifts g through MNG2 and MNG1 to about vdd - Vt, which
* turns MNA on and MPT off. Only then does MNP1 pull p to x, so MPG connects t to g while MNA
* already holds x at the input. MNP2 then holds p at x.
* Turn-off (ps falls): MNG3 pulls m to vss. MNG1's gate is t, which MPG keeps at or above g, so
* n falls with g and the drop from g to vss is shared by MNG1 and MNG2 (at most about 1.2 V each).
* MPP pulls p to vdd once m is low, and t returns to vdd through MPT. MS is off about 0.2 ns after
* ps starts to fall, inside the gap before pa.
* Device voltages (bench bsw_stress on the drawn stage, edges included): the worst is MNG3's
* drain-source voltage, m lifted over vdd by the boost of g and x: 1.85 V at tt, 1.94 V at
* ff_cold (1.9 V). At ss, 1.9 V, -20 C the refp DAC switches' MNX sees 1.97 V gate-drain, as
* the DAC selects overshoot the rails.
* Gate to substrate reaches vin + V on MS, MNA, MNP2 and t on MNG1 (about 3.06 V at 1.9 V), and
* the drain junctions on g, t and n are reverse-biased to the same level.
* pfet bodies: MPP and MPK at vdd; MPT and MPG at t, in their own n-well (t is their source
* whenever it is above vdd). nfet bodies at vss.
.subckt mdac_bsw a b ps psb pa vdd vss wms=16
* MS wms um, L min. Sampling switches: 16 um, 55 ohm at tt and 78 ohm at ss_hot, 1.7 V (the worst
* corner), flat within 5% over 0.65..1.15 V (bench ron); the same width as the gate it replaces, so
* about the same charge injection, which bottom-plate sampling makes signal-independent anyway.
* Feedback and refp DAC switches: 4 um (about 220 ohm, 66 ps with 300 fF): a 16 um switch there
* dumped enough charge on the outputs each period to move the OTA's switched common-mode level
* 10 to 15 mV away from its .op (ota_pm's operating-point check, tt and ff_cold).
XMS   a    g    b    vss sky130_fd_pr__nfet_01v8_lvt W={wms} L=0.15 ad={0.29*wms} as={0.29*wms} pd={2*(wms+0.29)} ps={2*(wms+0.29)}

*---- boost capacitor ----------------------------------------------------------
* 4 x 75 fF, separate units: large against what g carries, so V is about 0.9 vdd
XCB1  t    x    sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCB2  t    x    sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCB3  t    x    sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCB4  t    x    sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97

*---- recharge and boost -------------------------------------------------------
* recharges CB within 1 mV in about 4 ns of pa's 19 ns
XMPT  vdd  g    t    t   sky130_fd_pr__pfet_01v8     W=2     L=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
* 4 um: g within 10% of its boost 0.55 ns after ps rises at ss_cold (0.7 ns with 2 um)
XMPG  g    p    t    t   sky130_fd_pr__pfet_01v8     W=4     L=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
* lifts x to the input while g is high
XMNA  x    g    a    vss sky130_fd_pr__nfet_01v8_lvt W=4     L=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMNX  x    pa   vss  vss sky130_fd_pr__nfet_01v8     W=2     L=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

*---- MPG's gate ---------------------------------------------------------------
* Gated by m, not ps, so that p falls only after the head start: when p followed ps, MPG
* connected t to g before MNA conducted and x dipped 0.1 V below vss. Weak pull-up, strong
* pull-down.
XMPP  p    m    vdd  vdd sky130_fd_pr__pfet_01v8     W=0.5   L=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMNP1 p    m    x    vss sky130_fd_pr__nfet_01v8     W=2     L=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
* holds p at x while g is high, so MPG sees V, not vin + V
XMNP2 p    g    x    vss sky130_fd_pr__nfet_01v8     W=1     L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

*---- discharge stack and head start --------------------------------------------
* MNG1 is gated by t, not vdd: with a vdd gate its source stayed below vdd - Vt, so it held
* vin + V - vdd + Vt while g was boosted and took vdd + 0.36 V on the turn-off edge (ss_cold)
XMNG1 g    t    n    vss sky130_fd_pr__nfet_01v8     W=6     L=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
XMNG2 n    vdd  m    vss sky130_fd_pr__nfet_01v8     W=6     L=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
* g near vss about 0.2 ns after ps starts to fall
XMNG3 m    psb  vss  vss sky130_fd_pr__nfet_01v8     W=6     L=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
* 10 um also slows the DAC select's edge, so its inverter kicks the complement less past the rails
XMNK  vdd  ps   m    vss sky130_fd_pr__nfet_01v8     W=10    L=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58
* MPK holds m at vdd, so n and m take no charge from g while ps is high (without it V fell by
* 0.1 V); 4 um, the widest the drawn cell holds, takes the boost's kick into m 11 mV lower
XMPK  m    psb  vdd  vdd sky130_fd_pr__pfet_01v8     W=4     L=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
* gate capacitance on m, about 25 fF while m is high: the boost of g and x couples into m through
* the wiring and MNP1's channel; without it the drawn switch lifted m 66 to 76 mV over vdd at
* ff_cold, and MNG3's drain-source voltage reached 1.98 V
XMCM  vss  m    vss  vss sky130_fd_pr__nfet_01v8     W=16    L=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58
.ends mdac_bsw

.subckt mdac inp inn sump sumn outp outn refp refn vcmi ps psb pse pseb pa pab sp spb sn snb sz szb vdd vss
*---- capacitors --------------------------------------------------------------
* 75 fF units: 5.97 um drawn, 6.12 um with the model's 0.15 um, 2 fF/um2
* Cs, p side: top plate sump, bottom plate bsp
XCSP1 sump bsp sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCSP2 sump bsp sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCSP3 sump bsp sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCSP4 sump bsp sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
* Cf, p side: top plate sump, bottom plate bfp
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
* 41 to 78 ohm over the corners, flat within 5% over the swing; a 16/16 um gate read 5.5 kohm at ss_cold
XSSP inp bsp ps psb pa vdd vss mdac_bsw
XSFP inp bfp ps psb pa vdd vss mdac_bsw
XSSN inn bsn ps psb pa vdd vss mdac_bsw
XSFN inn bfn ps psb pa vdd vss mdac_bsw

*---- top-plate switches (pse) ------------------------------------------------
* The input's C dv/dt flows through these switches, so they are part of the sampling network's
* time constant. Their injection is signal-independent: the nodes sit at vcmi whatever the input.
* 8/8 um to vcmi: the top plates return from up to 200 mV away within the phase at ss_cold
XTP sump vcmi pse pseb vdd vss mdac_tg wn=8 wp=8
XTN sumn vcmi pse pseb vdd vss mdac_tg wn=8 wp=8
* differential short 48/48 um: at ss_cold a 16/16 um gate read about 1 kohm at vcmi and the held
* sample lagged the input 0.52 ns (0.31 ns at tt); 48/48 um gives 0.40 ns there
XTD sump sumn pse pseb vdd vss mdac_tg wn=48 wp=48

*---- output reset (ps) -------------------------------------------------------
* 2/2 um: about 1 kohm discharges 1.2 pF a side in a few ns out of 19 ns
XRST outp outn ps psb vdd vss mdac_tg wn=2 wp=2

*---- flip-around feedback (pa) -----------------------------------------------
* bootstrapped (on pa, recharged on ps), 4 um: about 220 ohm in series with Cf at every corner, a
* zero far above the loop's crossover; a 6/6 um gate here was kilohms at ss_cold
XFBP outp bfp pa pab ps vdd vss mdac_bsw wms=4
XFBN outn bfn pa pab ps vdd vss mdac_bsw wms=4

*---- DAC (sp, sn, sz) --------------------------------------------------------
* the selects are gated by pa and both comparators' done in the stage
* to refn (0.65 V) and vcmi (0.9 V): 4/4 um gates, about 300 ohm into 300 fF at tt, 90 ps, small
* against the OTA's 1.5 ns loop time constant; to refp (1.15 V): bootstrapped (on sp or sn, recharged
* on ps), since there only the pfet of a plain gate conducts, and weakly at ss_cold
XDPP refp bsp sp spb ps vdd vss mdac_bsw wms=4
XDPN bsn refn sp spb vdd vss mdac_tg wn=4 wp=4
XDNP bsp refn sn snb vdd vss mdac_tg wn=4 wp=4
XDNN refp bsn sn snb ps vdd vss mdac_bsw wms=4
XDZP bsp vcmi sz szb vdd vss mdac_tg wn=4 wp=4
XDZN bsn vcmi sz szb vdd vss mdac_tg wn=4 wp=4
.ends mdac
