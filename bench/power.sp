hokpilot power: pilot running, no tone, supply current over whole periods

.include bench/chain.inc
.include bench/tran_aid.inc
.include bench/filter.inc

.param gain = 25
vdda VDDA 0 {vdd}
vsettle sets 0 pwl(0 1 35u 1 35.002u 0)
vamp amp 0 0

.control
tran 20n 200u 0 50n
* the start (bench/start.inc): rst must fall at the first rising LO edge after SETTLE's first fall
let start_pin = v(SETTLE) - 0.5 * v(VDDA)
let start_at = -1
meas tran start_at when start_pin=0 fall=1
.include bench/start.inc
meas tran idd avg i(vdda) from=100u to=200u
meas tran supply avg v(VDDA) from=100u to=200u
let p_mw = -idd * supply * 1000
echo "p_mw = $&p_mw"
.endc
.end
