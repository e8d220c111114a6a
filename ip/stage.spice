* bilby-range: one 1.5-bit pipeline stage (architecture, Blocks: Stage)
*
* mdac + ota + two comparators (+Vref/4 with thp = refp, -Vref/4 with thp = refn) + an encoder of
* kit cells + wire-load estimates. The same netlist serves odd and even stages: the parent maps
* ps/pse/pa/lat to the phases of the stage's parity.
*
* Encoder (architecture, Blocks: encoder; design review R2). Thermometer (hi, lo) =
* (vin > +Vref/4, vin > -Vref/4):
*     code c1 c0 = hi.lo , hi xor lo        -> 10, 01, 00; the impossible (1, 0) gives 01
*     sp = en . hi . lo    (D = +1)
*     sn = en . /hi . /lo  (D = -1)
*     sz = en . (hi xor lo) (D = 0)
* with en = pa . done_hi . done_lo, so the DAC never connects the previous sample's reference
* before both comparators have decided, and (1, 0) can never turn sp and sn on together.
* The comparators' SR latches hold hi and lo, and so c1 c0, for a whole period.
*
* Wire-load estimates (plain capacitors, standing for wiring until the stage is drawn):
*   each output 150 fF (architecture, Budgets: OTA load, wiring to the next stage),
*   each summing node 10 fF, each select net 5 fF, each code output 20 fF (route to the logic).

.subckt stage inp inn outp outn refp refn vcmi ib ps psb pse pseb pa pab lat c1 c0 vdd vss
XMDAC inp inn sump sumn outp outn refp refn vcmi ps psb pse pseb pa pab sp spb sn snb sz szb vdd vss mdac
* Cf returns outp to sump: sump is the OTA's inverting input (see mdac.spice)
XOTA sumn sump outp outn refp refn ib ps psb vdd vss ota
XCMPH inp inn refp refn vcmi ps psb pse pseb pa pab lat hi hib doneh vdd vss cmp
XCMPL inp inn refn refp vcmi ps psb pse pseb pa pab lat lo lob donel vdd vss cmp

* --- encoder ---
* both comparators done
XDD doneh donel vss vss vdd vdd dd sky130_fd_sc_hd__and2_1
* hi xor lo, shared by the code and sz
XX hi lo vss vss vdd vdd hx sky130_fd_sc_hd__xor2_1
* selects: _2 drive for the 8 TG gates (4 n, 4 p through the inverter) of each select
XSP pa dd hi lo vss vss vdd vdd sp sky130_fd_sc_hd__and4_2
XSN pa dd hib lob vss vss vdd vdd sn sky130_fd_sc_hd__and4_2
XSZ pa dd hx vss vss vdd vdd sz sky130_fd_sc_hd__and3_2
XSPB sp vss vss vdd vdd spb sky130_fd_sc_hd__inv_2
XSNB sn vss vss vdd vdd snb sky130_fd_sc_hd__inv_2
XSZB sz vss vss vdd vdd szb sky130_fd_sc_hd__inv_2
* code outputs for the logic
XC1 hi lo vss vss vdd vdd c1 sky130_fd_sc_hd__and2_1
XC0 hx vss vss vdd vdd c0 sky130_fd_sc_hd__buf_1

* --- wire-load estimates ---
CWOP outp vss 150f
CWON outn vss 150f
CWSP sump vss 10f
CWSN sumn vss 10f
CWS1 sp vss 5f
CWS2 sn vss 5f
CWS3 sz vss 5f
CWC1 c1 vss 20f
CWC0 c0 vss 20f
.ends stage
