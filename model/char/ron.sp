* bilby-range model characterization: sampling-switch on-resistance against its channel level
*
* The MDAC's sampling transmission gate (its own subcircuit, at the MDAC's size), held on, 10 mV
* across it, channel swept from 0.5 to 1.3 V. Prints `ron_at <volts> <ohms>` a line.

.include $ROOT/ip/mdac.spice

Vsup vdd 0 {vdd}
Vc c 0 {vdd}
Vcb cb 0 0
Va a 0 0.9
Vab b a 0.01
XSW a b c cb vdd 0 mdac_tg wn=16 wp=16

.control
set num_threads=1
dc Va 0.5 1.3 0.025
let ron = 0.01 / abs(i(Vab))
let vch = v(a)
let k = 0
while k < length(ron)
  let vv = vch[k]
  let rr = ron[k]
  echo "ron_at $&vv $&rr"
  let k = k + 1
end
.endc
.end
