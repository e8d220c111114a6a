* bilby-range ron: on-resistance of the MDAC's bootstrapped sampling switch over the input swing
*------------------------------------------------------------------------------
* ron.sp  Bootstrapped switch on-resistance over the input swing
*------------------------------------------------------------------------------
* The on-resistance is 10 mV over the switch current averaged over the last 4 ns of each ps phase.
* ron_mid_ohm is read at 0.9 V, ron_max_ohm is the largest from 0.65 to 1.15 V.

.include $ROOT/ip/mdac.spice

*---- supply and phases -------------------------------------------------------
* as in the converter, 50 ohm and 200 ps edges
Vsup vdd  0 {vdd}
Vps  sps  0 pulse(0 {vdd} 0.5n 200p 200p 18.8n 40n)
Vpsb spsb 0 pulse({vdd} 0 0.5n 200p 200p 18.8n 40n)
Vpa  spa  0 pulse(0 {vdd} 20.5n 200p 200p 18.8n 40n)
Rps  sps  ps  50
Rpsb spsb psb 50
Rpa  spa  pa  50

*---- channel level -----------------------------------------------------------
* A dc sweep cannot boost a capacitor: the level steps by 0.05 V a period from 0.40 to 1.40 V
* after one period of warm-up, each step while the switch is open. b is 10 mV above a.
Va a 0 pwl(
+ 0 0.40 60.2n 0.40 60.4n 0.45 100.2n 0.45 100.4n 0.50 140.2n 0.50 140.4n 0.55
+ 180.2n 0.55 180.4n 0.60 220.2n 0.60 220.4n 0.65 260.2n 0.65 260.4n 0.70
+ 300.2n 0.70 300.4n 0.75 340.2n 0.75 340.4n 0.80 380.2n 0.80 380.4n 0.85
+ 420.2n 0.85 420.4n 0.90 460.2n 0.90 460.4n 0.95 500.2n 0.95 500.4n 1.00
+ 540.2n 1.00 540.4n 1.05 580.2n 1.05 580.4n 1.10 620.2n 1.10 620.4n 1.15
+ 660.2n 1.15 660.4n 1.20 700.2n 1.20 700.4n 1.25 740.2n 1.25 740.4n 1.30
+ 780.2n 1.30 780.4n 1.35 820.2n 1.35 820.4n 1.40 )
Vab b a 0.01

*---- switch ------------------------------------------------------------------
XSW a b ps psb pa vdd 0 mdac_bsw

.control
save i(Vab)
tran 0.02n 880n
linearize i(Vab)
let iab = i(Vab)
let ron_mid_ohm = 0
let ron_max_ohm = 0
* level k (period k, k = 1..21) is 0.40 + 0.05 (k - 1) V: 0.65 V is k = 6, 0.9 V k = 11, 1.15 V k = 16
* samples every 0.02 ns: the window 15.5 to 19.5 ns into period k is points 2000 k + 775 .. 975
let k = 1
while k <= 21
  let i1 = 2000 * k + 775
  let i2 = 2000 * k + 975
  let r = 0.01 / abs(mean(iab[i1,i2]))
  if k = 11
    let ron_mid_ohm = r
  end
  if k >= 6 & k <= 16 & r > ron_max_ohm
    let ron_max_ohm = r
  end
  let k = k + 1
end
echo "ron_mid_ohm = $&ron_mid_ohm"
echo "ron_max_ohm = $&ron_max_ohm"
.endc
.end
