hokpilot filt: the output filter over lin's steps (zero, band bottom, log-middle, band top) at {gain}

.include bench/chain.inc
.include bench/tran_aid.inc
.include bench/filter.inc

vdda VDDA 0 {vdd}
.param top = {gain > 30 ? 20 : (gain > 20 ? 60 : 200)}

* SETTLE falls a quarter period before the third REF edge, so the release edge is unambiguous.
vsettle sets 0 pwl(0 1 {1.75 * period} 1 {1.75 * period + 2n} 0)

* STEPS
* as in bench lin: 8 periods each from the release at 2 periods, ending with the band top at 34
vamp amp 0 pwl(0 0 {10 * period} 0 {10 * period + 1n} {top / 10} {18 * period} {top / 10}
+ {18 * period + 1n} {top / sqrt(10)} {26 * period} {top / sqrt(10)} {26 * period + 1n} {top}
+ {34 * period} {top})

.csparam period = {period}
.csparam tstep = {period / 1000}
.csparam top = {top}

.control
let p = period
let t_end = 34 * p
save OUTP OUTN OFP OFN lop VALID VDDA SETTLE xchip.rst
tran $&tstep $&t_end 0 50n
* the start (bench/start.inc): rst must fall at the first rising LO edge after SETTLE's first fall
let start_pin = v(SETTLE) - 0.5 * v(VDDA)
let start_at = -1
meas tran start_at when start_pin=0 fall=1
.include bench/start.inc
let tend = time[length(time) - 1]
if tend < t_end - 1n
  echo "filt: the run stopped at $&tend s"
else
  let vout = v(OUTP) - v(OUTN)
  let vfilt = v(OFP) - v(OFN)
  let lo = v(lop) / v(VDDA)
  let valid = v(VALID) / v(VDDA)
  let a1 = top / 10
  let a2 = top / sqrt(10)
  echo "0" > filt_steps.txt
  echo "$&a1" >> filt_steps.txt
  echo "$&a2" >> filt_steps.txt
  echo "$&top" >> filt_steps.txt
  echo "$&p" > filt_period.txt
  linearize vout vfilt lo valid
  wrdata filt_wave.txt vout vfilt lo valid
end
.endc
.end
