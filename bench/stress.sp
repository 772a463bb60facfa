hokpilot stress: SETTLE released at {release_us} us, then tone steps {a1}, {a2}, {a3} nA pp at {gain}

.include bench/chain.inc
.include bench/tran_aid.inc
.include bench/load.inc

vdda VDDA 0 {vdd}
.param gain = 35
.param release_us = 35
.param a1 = 2
.param a2 = 6.3
.param a3 = 20

* SETTLE falls anywhere in the second and third periods; the couplers let go at the next rising
* LO edge, at 40 or 60 us
vsettle sets 0 pwl(0 1 {release_us * 1u} 1 {release_us * 1u + 2n} 0)

* STEPS
* zero, then 8 periods each at zero crossings, as in bench lin
vamp amp 0 pwl(0 0 200u 0 200.001u {a1} 360u {a1} 360.001u {a2} 520u {a2} 520.001u {a3} 680u {a3})

.control
tran 20n 680u 0 50n
* the start (bench/start.inc): rst must fall at the first rising LO edge after SETTLE's first fall
let start_pin = v(SETTLE) - 0.5 * v(VDDA)
let start_at = -1
meas tran start_at when start_pin=0 fall=1
.include bench/start.inc
let vout = v(OUTP) - v(OUTN)
meas tran v0 avg vout from=100u to=200u
meas tran v1 avg vout from=260u to=360u
meas tran v2 avg vout from=420u to=520u
meas tran v3 avg vout from=580u to=680u
let tend = time[length(time) - 1]
let end_us = tend * 1e6
let zero_mv = v0 * 1000
let step1_mv = (v1 - v0) * 1000
let step2_mv = (v2 - v0) * 1000
let step3_mv = (v3 - v0) * 1000
echo "end_us = $&end_us"
echo "zero_mv = $&zero_mv"
echo "step1_mv = $&step1_mv"
echo "step2_mv = $&step2_mv"
echo "step3_mv = $&step3_mv"
.endc
.end
