*------------------------------------------------------------------------------
* stage.spice  One 1.5-bit pipeline stage, the drawn core
*------------------------------------------------------------------------------

.subckt stage inp inn outp outn refp refn vcmi ib ps psb pse pseb pa pab pae paeb lat c1 c0 vdd vss

*---- MDAC and OTA ------------------------------------------------------------
* Cf returns outp to sump, so sump drives the OTA's inverting input
XMDAC  inp  inn  sump sumn outp outn refp refn vcmi ps psb pse pseb pa pab sp spb sn snb sz szb vdd vss mdac
XOTA   sumn sump outp outn refp refn ib   ps   psb  pae  paeb vdd vss ota

*---- comparators at +Vref/4 and -Vref/4 --------------------------------------
XCMPH  inp  inn  refp refn vcmi ps psb pse pseb pa pab lat hi hib doneh vdd vss cmp
XCMPL  inp  inn  refn refp vcmi ps psb pse pseb pa pab lat lo lob donel vdd vss cmp

*---- encoder -----------------------------------------------------------------
* The selects are decoded from the held code and enabled by pa and both done, so the DAC never
* connects the previous sample's reference and the impossible (1, 0) acts as code 01.
XDD    doneh donel          vss vss vdd vdd dd  sky130_fd_sc_hd__and2_1
XX     hi    lo             vss vss vdd vdd hx  sky130_fd_sc_hd__xor2_1
* _2 drive: eight switch gates a select
XSP    pa    dd  hi  lo     vss vss vdd vdd sp  sky130_fd_sc_hd__and4_2
XSN    pa    dd  hib lob    vss vss vdd vdd sn  sky130_fd_sc_hd__and4_2
XSZ    pa    dd  hx         vss vss vdd vdd sz  sky130_fd_sc_hd__and3_2
XSPB   sp                   vss vss vdd vdd spb sky130_fd_sc_hd__inv_2
XSNB   sn                   vss vss vdd vdd snb sky130_fd_sc_hd__inv_2
XSZB   sz                   vss vss vdd vdd szb sky130_fd_sc_hd__inv_2

*---- code outputs ------------------------------------------------------------
XC1    hi    lo             vss vss vdd vdd c1  sky130_fd_sc_hd__and2_1
XC0    hx                   vss vss vdd vdd c0  sky130_fd_sc_hd__buf_1

.ends stage
