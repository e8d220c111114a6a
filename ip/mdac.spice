* bilby-range: flip-around MDAC of one 1.5-bit stage (architecture, Blocks: MDAC)
*
* Per side: Cs = Cf = 300 fF, each four 75 fF MIM units drawn as separate instances so that every
* unit takes its own mismatch draw. The MIM top plate (c0) is the summing node, the bottom plate
* (c1, the larger parasitic to substrate) is the switched node.
*
* Sampling (ps high): both bottom plates follow the input; the summing nodes sit at vcmi through the
* pse switches, which open first (pse falls >= 0.3 ns before ps), so the sampled charge is set by
* the top-plate switch alone and its injection is signal-independent (bottom-plate sampling).
* The OTA outputs are shorted together while idle (ps), so amplification starts from a balanced
* output instead of a rail.
* Amplification (pa high): Cf's bottom plate goes to the output (flip-around), Cs's to the DAC level
* chosen by the stage's code: sp (D = +1) puts refp on the p side and refn on the n side, sn
* (D = -1) the reverse, sz (D = 0) vcmi on both. Then, with the summing nodes at vcmi,
*     v(outp) - v(outn) = (1 + Cs/Cf) * vin - (Cs/Cf) * D * (v(refp) - v(refn)) = 2 vin - D Vref.
*
* Feedback sense: Cf returns outp to sump, so sump must drive the OTA's inverting input (ota inn)
* and sumn its non-inverting input (ota inp); stage.spice wires it so.
*
* Switches are transmission gates with nfet_01v8_lvt n-devices (design review R8: at ss_cold and
* 1.7 V a plain nfet_01v8 and pfet_01v8 are both near threshold with the channel at 0.9 V).

* Transmission gate: a--b closed while c is high (cb is its complement).
* wn, wp: widths in um; L = 0.15 um (minimum) for the least on-resistance per gate charge.
.subckt mdac_tg a b c cb vdd vss wn=4 wp=4
XMN a c b vss sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP a cb b vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends mdac_tg

.subckt mdac inp inn sump sumn outp outn refp refn vcmi ps psb pse pseb pa pab sp spb sn snb sz szb vdd vss
* --- capacitors: 4 units of 75 fF each (w = l = 5.97 um drawn; the model adds 0.15 um to each side: 2 fF/um2 x 6.12 um x 6.12 um) ---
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

* --- sampling switches (ps): each 300 fF array tracks the input through its own gate ---
* 16/16 um: 190 ohm at tt with the channel at 0.9 V (630 ohm at the swing ends), so the tracking
* lag at typical stays near the architecture's 0.17 ns (Budgets: code error). At ss_cold, 1.7 V the
* same gate reads 1.0 kohm at 0.9 V and 5.5 kohm near 1.0 V, where both devices are near threshold
* (bench ron; design review R8): a plain gate cannot reach the budget there at any sensible width
* (24/24 um still reads 3.7 kohm), which is why the input switches are to be bootstrapped.
XSSP inp bsp ps psb vdd vss mdac_tg wn=16 wp=16
XSFP inp bfp ps psb vdd vss mdac_tg wn=16 wp=16
XSSN inn bsn ps psb vdd vss mdac_tg wn=16 wp=16
XSFN inn bfn ps psb vdd vss mdac_tg wn=16 wp=16

* --- top-plate switches (pse, opened first): summing nodes to vcmi while sampling ---
* 2/2 um: they carry no signal current once settled; small keeps their (common-mode) injection small
XTP sump vcmi pse pseb vdd vss mdac_tg wn=2 wp=2
XTN sumn vcmi pse pseb vdd vss mdac_tg wn=2 wp=2

* --- output reset while idle (ps): outp to outn ---
* 2/2 um: about 1 kohm discharges 1.2 pF a side in a few ns out of 19 ns
XRST outp outn ps psb vdd vss mdac_tg wn=2 wp=2

* --- flip-around feedback (pa): Cf bottom plate to the output ---
* 6/6 um: about 200 ohm in series with Cf, a zero far above the loop's 110 MHz crossover
XFBP bfp outp pa pab vdd vss mdac_tg wn=6 wp=6
XFBN bfn outn pa pab vdd vss mdac_tg wn=6 wp=6

* --- DAC (sp, sn, sz; already gated by pa and both comparators' done in the stage) ---
* 4/4 um: about 300 ohm into 300 fF, 90 ps, small against the OTA's 1.5 ns loop time constant
XDPP bsp refp sp spb vdd vss mdac_tg wn=4 wp=4
XDPN bsn refn sp spb vdd vss mdac_tg wn=4 wp=4
XDNP bsp refn sn snb vdd vss mdac_tg wn=4 wp=4
XDNN bsn refp sn snb vdd vss mdac_tg wn=4 wp=4
XDZP bsp vcmi sz szb vdd vss mdac_tg wn=4 wp=4
XDZN bsn vcmi sz szb vdd vss mdac_tg wn=4 wp=4
.ends mdac
