* bilby-range model characterization: sampling-switch on-resistance against its channel level
*------------------------------------------------------------------------------
* ron.sp  Sampling-switch on-resistance over the input swing
*------------------------------------------------------------------------------
* The MDAC's bootstrapped sampling switch (mdac_bsw, ip/mdac.spice) clocked as in the converter:
* ps high for 19 ns of each 40 ns period, a 0.5 ns gap, pa high for 19 ns, psb the complement of
* ps, each from a 50 ohm source with 200 ps edges. A transient, since a dc sweep cannot boost a
* capacitor: the channel (node a) steps from 0.5 to 1.3 V in 25 mV steps, one level a period after
* one period of warm-up, each step made while the switch is open; b is held 10 mV above a. The
* on-resistance is 10 mV over the switch current averaged over the last 4 ns of each ps phase.
* Prints `ron_at <volts> <ohms>` a line.

.include $ROOT/ip/mdac.spice

Vsup vdd 0 {vdd}
Vps sps 0 pulse(0 {vdd} 0.5n 200p 200p 18.8n 40n)
Vpsb spsb 0 pulse({vdd} 0 0.5n 200p 200p 18.8n 40n)
Vpa spa 0 pulse(0 {vdd} 20.5n 200p 200p 18.8n 40n)
Rps sps ps 50
Rpsb spsb psb 50
Rpa spa pa 50
Va a 0 pwl(
+ 0 0.500 60.2n 0.500 60.4n 0.525 100.2n 0.525 100.4n 0.550 140.2n 0.550 140.4n 0.575
+ 180.2n 0.575 180.4n 0.600 220.2n 0.600 220.4n 0.625 260.2n 0.625 260.4n 0.650
+ 300.2n 0.650 300.4n 0.675 340.2n 0.675 340.4n 0.700 380.2n 0.700 380.4n 0.725
+ 420.2n 0.725 420.4n 0.750 460.2n 0.750 460.4n 0.775 500.2n 0.775 500.4n 0.800
+ 540.2n 0.800 540.4n 0.825 580.2n 0.825 580.4n 0.850 620.2n 0.850 620.4n 0.875
+ 660.2n 0.875 660.4n 0.900 700.2n 0.900 700.4n 0.925 740.2n 0.925 740.4n 0.950
+ 780.2n 0.950 780.4n 0.975 820.2n 0.975 820.4n 1.000 860.2n 1.000 860.4n 1.025
+ 900.2n 1.025 900.4n 1.050 940.2n 1.050 940.4n 1.075 980.2n 1.075 980.4n 1.100
+ 1020.2n 1.100 1020.4n 1.125 1060.2n 1.125 1060.4n 1.150 1100.2n 1.150 1100.4n 1.175
+ 1140.2n 1.175 1140.4n 1.200 1180.2n 1.200 1180.4n 1.225 1220.2n 1.225 1220.4n 1.250
+ 1260.2n 1.250 1260.4n 1.275 1300.2n 1.275 1300.4n 1.300 )
Vab b a 0.01
XSW a b ps psb pa vdd 0 mdac_bsw

.control
set num_threads=1
save i(Vab)
tran 0.02n 1360n
linearize i(Vab)
let iab = i(Vab)
* level k (period k, k = 1..33) is 0.5 + 0.025 (k - 1) V; samples every 0.02 ns, so the window
* 15.5 to 19.5 ns into period k is points 2000 k + 775 .. 975
let k = 1
while k <= 33
  let vv = 0.5 + 0.025 * (k - 1)
  let i1 = 2000 * k + 775
  let i2 = 2000 * k + 975
  let rr = 0.01 / abs(mean(iab[i1,i2]))
  echo "ron_at $&vv $&rr"
  let k = k + 1
end
.endc
.end
