hokpilot band: photocurrent to the Gilbert input at {gain}

.include bench/chain.inc
.include bench/ac_aid.inc
.include bench/load.inc

vdda VDDA 0 {vdd}
vsettle sets 0 0
vamp amp 0 0
iac IIN 0 dc 0 ac 1

.control
ac dec 40 1u 100meg
let response = mag(v(xchip.dp) - v(xchip.dn))
wrdata band_response.txt v(xchip.dp)-v(xchip.dn)
meas ac mid find response at=50k
let edge = mid / sqrt(2)
meas ac low when response=edge rise=1
meas ac high when response=edge fall=last
let f_low_khz = low / 1000
let f_high_khz = high / 1000
let mid_kohm = mid / 1000
echo "transimpedance_kohm = $&mid_kohm"
echo "f_low_khz = $&f_low_khz"
echo "f_high_khz = $&f_high_khz"

* COUPLERS IN PLACE
* each coupler's own high-pass corner, output over input in the chain, and the lower edge that the
* two first-order corners a and b give together: f^2 = (a^2 + b^2 + sqrt((a^2 + b^2)^2 + 4 a^2 b^2)) / 2
let c1 = mag((v(xchip.ap) - v(xchip.an)) / (v(xchip.tp) - v(xchip.tn)))
let c2 = mag((v(xchip.dp) - v(xchip.dn)) / (v(xchip.pp) - v(xchip.pn)))
meas ac c1mid find c1 at=50k
meas ac c2mid find c2 at=50k
let c1n = c1 / c1mid
let c2n = c2 / c2mid
meas ac c1_hp_hz when c1n=0.70710678 rise=1
meas ac c2_hp_hz when c2n=0.70710678 rise=1
let sum = c1_hp_hz^2 + c2_hp_hz^2
let couplers_edge_hz = sqrt((sum + sqrt(sum^2 + 4 * c1_hp_hz^2 * c2_hp_hz^2)) / 2)
let edge_over_couplers = low / couplers_edge_hz
echo "couplers_edge_hz = $&couplers_edge_hz"
echo "edge_over_couplers = $&edge_over_couplers"
.endc
.end
