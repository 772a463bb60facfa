hokpilot lin: zero, band bottom, log-middle and band top in one transient at {gain}, then twice the top

.include bench/chain.inc
.include bench/tran_aid.inc
.include bench/load.inc

vdda VDDA 0 {vdd}
.param top = {gain > 30 ? 20 : (gain > 20 ? 60 : 200)}

* SETTLE falls a quarter period before the third REF edge, so the release edge is unambiguous.
vsettle sets 0 pwl(0 1 {1.75 * period} 1 {1.75 * period + 2n} 0)

* STEPS
* 8 periods each from the release at 2 periods: zero, top/10, top/sqrt(10), top; then twice the top
* for 5 periods, which must not trip the step detector
vamp amp 0 pwl(0 0 {10 * period} 0 {10 * period + 1n} {top / 10} {18 * period} {top / 10}
+ {18 * period + 1n} {top / sqrt(10)} {26 * period} {top / sqrt(10)} {26 * period + 1n} {top}
+ {34 * period} {top} {34 * period + 1n} {2 * top} {39 * period} {2 * top})

.csparam period = {period}
.csparam tstep = {period / 1000}

.control
let p = period
let t_end = 39 * p
tran $&tstep $&t_end 0 50n
* the start (bench/start.inc): rst must fall at the first rising LO edge after SETTLE's first fall
let start_pin = v(SETTLE) - 0.5 * v(VDDA)
let start_at = -1
meas tran start_at when start_pin=0 fall=1
.include bench/start.inc
let tend = time[length(time) - 1]
if tend < t_end - 1n
  echo "lin: the run stopped at $&tend s"
else
  let vout = v(OUTP) - v(OUTN)
  let vin = v(xchip.dp) - v(xchip.dn)
  let rst = v(xchip.rst) / v(VDDA)
  * each step's reading over its last 5 whole periods
  let step = 0
  while step < 4
    let a = (5 + 8 * step) * p
    let b = (10 + 8 * step) * p
    let c = (9.5 + 8 * step) * p
    meas tran amplitude find v(amp) at=$&c
    meas tran reading avg vout from=$&a to=$&b
    let u = reading * 1e6
    if step = 0
      echo "$&amplitude $&u" > lin_steps.txt
    else
      echo "$&amplitude $&u" >> lin_steps.txt
    end
    let step = step + 1
  end
  let a = 29 * p
  let b = 34 * p
  meas tran peak max vin from=$&a to=$&b
  let peak_mv = peak * 1000
  echo "vin_top_mv = $&peak_mv"
  echo "$&p" > lin_period.txt
  linearize rst vin
  wrdata lin_reset.txt rst
  let first = 29 * 1000
  let last = 34 * 1000 - 1
  let window = time[first, last]
  let wave = vin[first, last]
  setscale window
  wrdata lin_wave.txt wave
end
.endc
.end
