hokpilot band: photocurrent to the Gilbert input at {gain}

.include bench/chain.inc
.include bench/ac_aid.inc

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
.endc
.end
