hokpilot supply: VDDA falls from 3.6 to 3.0 V with the chain settled, 50 nA peak-to-peak at 25 dB

.include bench/chain.inc
.include bench/tran_aid.inc
.include bench/load.inc

.param gain = 25
vdda VDDA 0 pwl(0 3.6 360u 3.6 370u 3.0)
vsettle sets 0 pwl(0 1 35u 1 35.002u 0)
vamp amp 0 pwl(0 0 200u 0 200.001u 50 520u 50)

.control
tran 20n 520u 0 50n
* the start (bench/start.inc): rst must fall at the first rising LO edge after SETTLE's first fall
let start_pin = v(SETTLE) - 0.5 * v(VDDA)
let start_at = -1
meas tran start_at when start_pin=0 fall=1
.include bench/start.inc
let vout = v(OUTP) - v(OUTN)
meas tran zero avg vout from=100u to=200u
meas tran high avg vout from=260u to=360u
meas tran low avg vout from=420u to=520u
let reading_mv = (high - zero) * 1000
let shift_pct = abs(low - high) / (high - zero) * 100
echo "reading_mv = $&reading_mv"
echo "shift_pct = $&shift_pct"
.endc
.end
