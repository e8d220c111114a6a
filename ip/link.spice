*------------------------------------------------------------------------------
* link.spice  Wire-load estimate of the route between two stages
*------------------------------------------------------------------------------

.subckt link outp outn c1 c0 vss

*---- residue route -----------------------------------------------------------
CWOP  outp vss 150f
CWON  outn vss 150f

*---- code lines to the logic -------------------------------------------------
CWC1  c1   vss 20f
CWC0  c0   vss 20f
.ends link
