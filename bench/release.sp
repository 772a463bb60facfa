hokpilot release: SETTLE falling at a tone peak, 200 nA peak-to-peak at 15 dB

.include bench/chain.inc
.include bench/tran_aid.inc
.include bench/load.inc

.param gain = 15
vdda VDDA 0 {vdd}

* SEQUENCE
* Tone on through the first SETTLE, which falls at a tone peak (45 us). Then a clean zero and a
* clean tone step: SETTLE again with no tone, falling a quarter period before a REF edge.
vsettle sets 0 pwl(0 1 45u 1 45.002u 0 265u 0 265.002u 1 315u 1 315.002u 0)
vamp amp 0 pwl(0 200 260u 200 260.001u 0 520u 0 520.001u 200 680u 200)

.control
tran 20n 680u 0 50n
* the start (bench/start.inc): rst must fall at the first rising LO edge after SETTLE's first fall
let start_pin = v(SETTLE) - 0.5 * v(VDDA)
let start_at = -1
meas tran start_at when start_pin=0 fall=1
.include bench/start.inc
let vout = v(OUTP) - v(OUTN)
meas tran peak avg vout from=160u to=260u
meas tran zero avg vout from=420u to=520u
meas tran clean avg vout from=580u to=680u
let shift_pct = abs(peak - clean) / (clean - zero) * 100
let reading_mv = (clean - zero) * 1000
echo "reading_mv = $&reading_mv"
echo "shift_pct = $&shift_pct"
.endc
.end
