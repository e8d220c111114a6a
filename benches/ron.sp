* bilby-range ron: on-resistance of the MDAC's sampling switch over the input swing (design review R8)
*
* The sampling transmission gate (nfet_01v8_lvt 16 um + pfet_01v8 16 um, L = 0.15 um) held on by
* vdd, with its channel swept over 0.4 to 1.4 V; 10 mV across it. Prints the resistance at the
* 0.9 V common mode and the largest over one side's swing, 0.65 to 1.15 V.

.include $ROOT/ip/mdac.spice

Vsup vdd 0 {vdd}
Vc c 0 {vdd}
Vcb cb 0 0
Va a 0 0.9
Vab b a 0.01
XSW a b c cb vdd 0 mdac_tg wn=16 wp=16

.control
dc Va 0.4 1.4 0.01
let ron = 0.01 / abs(i(Vab))
meas dc ron_mid_ohm find ron at=0.9
meas dc ron_max_ohm max ron from=0.65 to=1.15
echo "ron_mid_ohm = $&ron_mid_ohm"
echo "ron_max_ohm = $&ron_max_ohm"
.endc
.end
