hokpilot tone: zero, then 50 nA peak-to-peak at 25 dB

.include bench/chain.inc
.include bench/tran_aid.inc
.include bench/load.inc

.param gain = 25
vdda VDDA 0 {vdd}

* SETTLE falls a quarter period before the third REF edge, so the release edge is unambiguous.
vsettle sets 0 pwl(0 1 35u 1 35.002u 0)
vamp amp 0 pwl(0 0 200u 0 200.001u 50 360u 50)

.control
tran 20n 360u 0 50n
* the start (bench/start.inc): rst must fall at the first rising LO edge after SETTLE's first fall
let start_pin = v(SETTLE) - 0.5 * v(VDDA)
let start_at = -1
meas tran start_at when start_pin=0 fall=1
.include bench/start.inc
let vout = v(OUTP) - v(OUTN)
meas tran v0 avg vout from=100u to=200u
meas tran v1 avg vout from=260u to=360u
* VDDA power over the zero-tone step, for the datasheet's table at every corner: the receiver up to
* OUTP and OUTN with the output filter's reference current; bench power holds the whole of hokpilot
meas tran idd avg i(vdda) from=100u to=200u
meas tran supply avg v(VDDA) from=100u to=200u
let vout_mv = (v1 - v0) * 1000
let p_mw = -idd * supply * 1000
echo "vout_mv = $&vout_mv"
echo "p_mw = $&p_mw"
.endc
.end
