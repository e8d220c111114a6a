* bilby-range: folded-cascode OTA with switched-capacitor CMFB (architecture, Blocks: OTA;
* Budgets: OTA load; Timing; design review R4, R6)
*
* Ports: inp inn outp outn refp refn ib cmr cmrb vdd vss. outp rises when inp rises above inn.
* ib: the bias block sinks 10 uA from this pin; every bias here is derived from it.
* cmr/cmrb: the stage's idle (sampling) phase and its complement.
*
* Core (currents nominal at tt): nfet_01v8_lvt input pair (M1, M2, 160 uA each from a 320 uA tail
* M0) at vcmi = 0.9 V; pMOS current sources M3 (220 uA a side) fold into pMOS cascodes M5; nMOS
* cascodes M7 over bottom sources M9 (fixed, 30 uA) and M10 (30 uA, gate on the CMFB control node
* vctrl): 60 uA in each output branch. Low branch current and long-L sources give the gain at the
* swing ends (R6): A0 about 67 dB at +/-0.25 V a side, ss_hot, benches/ota_pm.sp.
* M1 drains into the fold node of outn (fn), M2 into that of outp (fp).
*
* Bias (all from ib, no resistors; nMOS mirror devices are repeated single-finger 4/1 units, since
* multi-finger nfet_01v8 devices read several per cent off a single finger of the same width):
*   XPI diode at ib (wide, weak inversion: ib stays at or above 0.6 V at ss_cold, 1.7 V); XPI2 and
*   XPI3 copy 10 uA each.
*   vbn: wide-swing nMOS diode (XNB under cascode XNBC): gate of M0, M9 and the CMFB's nominal bias.
*   vbnc: nMOS diode XNC (low W/L): cascode gate, puts M9 and XNB near 0.25 V of drain voltage,
*   close to the tail node's, so the tail and bottom mirrors agree.
*   vbp: wide-swing pMOS diode (XPD under cascode XPDC, 20 uA from XNS2/XNS2C), same current
*   densities as M3 and M5, so XPD sees M3's drain voltage.
*   vbpc: pMOS diode XPC (low W/L, 10 uA from XNS1): leaves M3 about 0.3 V of drain voltage.
*
* SC-CMFB: Cc (50 fF a side, always across output and vctrl) and Cr (50 fF a side). During cmr Cr
* samples refp (p side) or refn (n side) against vbn; otherwise it sits across output and vctrl.
* In steady state v(vctrl) - v(vbn) = output common mode - (refp + refn)/2, so the output common
* mode settles at 0.9 V plus the small control offset that the current mirrors leave (within
* about 12 mV at the four corners, .op of benches/ota_pm.sp). Switches: transmission gates with
* nfet_01v8_lvt n-devices. CMFB capacitance counts in the OTA load (architecture, Budgets).
*
* Power: 0.91 mW at tt (503 uA from 1.8 V, ib branch included; transient of the ota_pm network).

* Transmission gate: a--b closed while c is high (cb its complement).
* L = 0.15 um (minimum): least on-resistance per gate charge.
.subckt ota_tg a b c cb vdd vss wn=1 wp=1
XMN a c b vss sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP a cb b vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends ota_tg

.subckt ota inp inn outp outn refp refn ib cmr cmrb vdd vss

* --- bias from ib (10 uA) ---
* ib diode, 40/0.5 um: 0.25 uA/um, near weak inversion, so Vsg is about Vt: ib node 0.62 V at ss_cold 1.7 V, 0.85 V at ff_cold
XPI ib ib vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
* copies of ib, same size and nearly the same drain voltage: 10 uA into the vbn and vbnc diodes
XPI2 vbn ib vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XPI3 vbnc ib vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
* vbn: wide-swing diode. XNB is the nMOS unit (4/1 um, 10 uA, Vov about 0.13 V); XNBC 2/0.5 um has M7's current density
XNBC vbn vbnc nbx vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB nbx vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vbnc: 0.75/2 um diode at 10 uA, Vgs about 1.06 V: M9 and XNB get about 0.25 V of drain voltage, M7 0.4 V of margin at 0.65 V out
XNC vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=2 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* vbpc: one nMOS unit sinks 10 uA through the 1.5/1 um diode XPC (Vsg about 1.4 V): M3 keeps about 0.3 V of drain voltage
XNS1 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* vbp: two nMOS units (20 uA, cascoded like the bottom sources) through the wide-swing pMOS diode:
* XPD 20/1 um = 1/11 of M3 (same density), XPDC 20/0.5 um = 1/3 of M5 (same density), so XPD sits at M3's drain voltage
XNS2C vbp vbnc ns2x vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XNS2_1 ns2x vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNS2_2 ns2x vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPDC vbp vbpc pdx vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XPD pdx vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* --- core ---
* tail: 32 nMOS units = 320 uA; enough for slewing (the rising side gets 160 uA net) and gm; L = 1 um for output resistance
XM0_1 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_2 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_3 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_4 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_5 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_6 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_7 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_8 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_9 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_10 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_11 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_12 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_13 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_14 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_15 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_16 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_17 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_18 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_19 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_20 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_21 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_22 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_23 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_24 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_25 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_26 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_27 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_28 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_29 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_30 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_31 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0_32 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair nfet_01v8_lvt 48/0.3 um (8 fingers): 160 uA at gm/Id about 16, gm 2.5 to 3 mS; L = 0.3 um doubles ro over
* minimum length; gate about 65 fF, which keeps the feedback factor near 0.43 with Cs = Cf = 300 fF
XM1 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt W=48 L=0.3 nf=8 ad=13.92 as=13.92 pd=100.6 ps=100.6
XM2 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt W=48 L=0.3 nf=8 ad=13.92 as=13.92 pd=100.6 ps=100.6
* pMOS sources 220/1 um (22 fingers): 220 uA at 1 uA/um, Vdsat about 0.15 to 0.19 V; L = 1 um for the fold-node resistance
XM3P fp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=220 L=1 nf=22 ad=63.8 as=63.8 pd=452.8 ps=452.8
XM3N fn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=220 L=1 nf=22 ad=63.8 as=63.8 pd=452.8 ps=452.8
* pMOS cascodes 60/0.5 um (12 fingers): 60 uA near weak inversion, Vdsat about 0.13 V, so outp can reach 1.15 V at 1.7 V;
* narrow enough that the fold-node pole stays near 3x the loop crossover
XM5P outp vbpc fp vdd sky130_fd_pr__pfet_01v8 W=60 L=0.5 nf=12 ad=17.4 as=17.4 pd=127 ps=127
XM5N outn vbpc fn vdd sky130_fd_pr__pfet_01v8 W=60 L=0.5 nf=12 ad=17.4 as=17.4 pd=127 ps=127
* nMOS cascodes 12/0.5 um (6 fingers): 60 uA, 5 uA/um like XNBC
XM7P outp vbnc xp vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48
XM7N outn vbnc xn vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48
* bottom sources, 3 nMOS units fixed (vbn) and 3 on the CMFB control node (vctrl) a side: 60 uA = 220 - 160 uA;
* the CMFB half gives enough control gm (0.35 mS a side) to hold the output common mode within about 12 mV
XM9P_1 xp vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9P_2 xp vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9P_3 xp vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10P_1 xp vctrl vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10P_2 xp vctrl vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10P_3 xp vctrl vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9N_1 xn vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9N_2 xn vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9N_3 xn vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10N_1 xn vctrl vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10N_2 xn vctrl vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10N_3 xn vctrl vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- switched-capacitor CMFB ---
* 25 fF MIM units (3.39 um drawn, 3.54 um with the model's 0.15 um: 12.5 um2 at 2 fF/um2), each its own
* instance. Cc: two units a side (50 fF), bottom plate on the output, always connected. Cr: two units a
* side (50 fF), top plate rb (control side), bottom plate ra (output or reference side). Cc + Cr = 100 fF
* a side (architecture, Budgets: OTA load, CMFB 100 fF); 200 fF against about 130 fF of M10 gates
* leaves 60% of the output common mode on vctrl.
XCCP1 vctrl outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCCP2 vctrl outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCRP1 rbp rap sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCRP2 rbp rap sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCCN1 vctrl outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCCN2 vctrl outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCRN1 rbn ran sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCRN2 rbn ran sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
* switches 1/1 um: they move 50 fF once a period; a few kohm settles it in well under a ns, and small
* gates keep their charge injection onto vctrl small
* during cmr: Cr samples refp (p side) / refn (n side) against vbn
XSRAP rap refp cmr cmrb vdd vss ota_tg wn=1 wp=1
XSRBP rbp vbn cmr cmrb vdd vss ota_tg wn=1 wp=1
XSRAN ran refn cmr cmrb vdd vss ota_tg wn=1 wp=1
XSRBN rbn vbn cmr cmrb vdd vss ota_tg wn=1 wp=1
* otherwise: Cr across output and vctrl, beside Cc
XSOAP rap outp cmrb cmr vdd vss ota_tg wn=1 wp=1
XSOBP rbp vctrl cmrb cmr vdd vss ota_tg wn=1 wp=1
XSOAN ran outn cmrb cmr vdd vss ota_tg wn=1 wp=1
XSOBN rbn vctrl cmrb cmr vdd vss ota_tg wn=1 wp=1
.ends ota
