* bilby-range model characterization: comparator trip points by bisection
*------------------------------------------------------------------------------
* cmp_trip.sp  Trip points of several comparators in one run
*------------------------------------------------------------------------------
* Every comparator has its own dc input through 100 ohm a side and its own search. A step is one
* sampling phase from t = 0 and one decision, read 5 ns after lat, from a defined latch state
* (q = 0). char.py writes the instances and the search in place of the two capitalized lines, and
* each instance prints `trip NAME VOLTS` at the end. The same deck serves the nominal trip points
* (no mismatch) and the offset spread (many +Vref/4 instances under mismatch).

.include $ROOT/ip/cmp.spice

*---- supply, references, common mode ------------------------------------------
Vsup   vdd    0     {vdd}
Vgnd   vss    0     0
Vrp    srefp  0     1.15
Vrn    srefn  0     0.65
Vcmi   svcmi  0     0.9
Rrp    srefp  refp  10
Rrn    srefn  refn  10
Rcmi   svcmi  vcmi  10
Vicm   icm    0     0.9

*---- odd-stage phases, 200 ps edges, 50 ohm -----------------------------------
* The run starts from the operating point, which has already tracked the dc input, so the
* sampling phase is cut to 5 ns: ps falls at 5 ns, pse 0.5 ns earlier, pa rises 0.6 ns after
* ps and lat 0.5 ns after pa, as the clock generator places them.
Vps    sps    0     pulse({vdd} 0 5.0n 0.2n 0.2n 20.2n 40n)
Vpsb   spsb   0     pulse(0 {vdd} 5.0n 0.2n 0.2n 20.2n 40n)
Vpse   spse   0     pulse({vdd} 0 4.5n 0.2n 0.2n 20.7n 40n)
Vpseb  spseb  0     pulse(0 {vdd} 4.5n 0.2n 0.2n 20.7n 40n)
Vpa    spa    0     pulse(0 {vdd} 5.6n 0.2n 0.2n 19.1n 40n)
Vpab   spab   0     pulse({vdd} 0 5.6n 0.2n 0.2n 19.1n 40n)
Vlat   slat   0     pulse(0 {vdd} 6.1n 0.2n 0.2n 19.1n 40n)
Rps    sps    ps    50
Rpsb   spsb   psb   50
Rpse   spse   pse   50
Rpseb  spseb  pseb  50
Rpa    spa    pa    50
Rpab   spab   pab   50
Rlat   slat   lat   50

*---- comparators --------------------------------------------------------------
INSTANCES

.control
SEARCH
.endc
.end
