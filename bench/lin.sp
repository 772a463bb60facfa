hokpilot lin: zero, band bottom, log-middle and band top in one transient at {gain}

.include bench/chain.inc
.include bench/tran_aid.inc

vdda VDDA 0 {vdd}
.param top = {gain > 30 ? 20 : (gain > 20 ? 60 : 200)}

* SETTLE falls a quarter period before the third REF edge, so the release edge is unambiguous.
vsettle sets 0 pwl(0 1 35u 1 35.002u 0)

* STEPS
* 8 periods each from the release at 40 us: zero, top/10, top/sqrt(10), top
vamp amp 0 pwl(0 0 200u 0 200.001u {top / 10} 360u {top / 10} 360.001u {top / sqrt(10)}
+ 520u {top / sqrt(10)} 520.001u {top} 680u {top})

.control
tran 20n 680u 0 50n
let vout = v(OUTP) - v(OUTN)
let vin = v(xchip.dp) - v(xchip.dn)
meas tran a0 find v(amp) at=180u
meas tran a1 find v(amp) at=340u
meas tran a2 find v(amp) at=500u
meas tran a3 find v(amp) at=660u
meas tran v0 avg vout from=100u to=200u
meas tran v1 avg vout from=260u to=360u
meas tran v2 avg vout from=420u to=520u
meas tran v3 avg vout from=580u to=680u
let u0 = v0 * 1e6
let u1 = v1 * 1e6
let u2 = v2 * 1e6
let u3 = v3 * 1e6
echo "$&a0 $&u0" > lin_steps.txt
echo "$&a1 $&u1" >> lin_steps.txt
echo "$&a2 $&u2" >> lin_steps.txt
echo "$&a3 $&u3" >> lin_steps.txt
meas tran peak max vin from=580u to=680u
let peak_mv = peak * 1000
echo "vin_top_mv = $&peak_mv"
linearize vin
let first = 580u / 20n
let last = 680u / 20n - 1
let window = time[first, last]
let wave = vin[first, last]
setscale window
wrdata lin_wave.txt wave
.endc
.end
