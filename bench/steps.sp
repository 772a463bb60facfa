hokpilot steps: DC photocurrent steps of +200 and -200 nA under a band-top tone at {gain}

.include bench/chain.inc
.include bench/tran_aid.inc
.include bench/filter.inc

vdda VDDA 0 {vdd}
.param top = {gain > 30 ? 20 : (gain > 20 ? 60 : 200)}

* SEQUENCE
* In periods: SETTLE until 1.75, no tone until 10, the tone from 10 with SETTLE
* again until 11.75 (release at 12), so both BW modes start from a held reading; zero-tone reading
* 8-10 and settled reading 17-20 (VALID high from 7 and 17; bench/start.inc checks the first
* release, at 2). +200 nA at 20, back to 1 uA at 33. At
* 35 dB a step just under the detector's threshold at 46 to the end at 53; at 15 dB REF stops after
* its rising edge at 45 and runs again from 56, to the end at 66. BW is low to 30 and high from 30, so
* the +200 nA step runs with the hold written directly and the rest with the IIR. Each step lands on a rising LO edge,
* so the DC it adds at the Gilbert input is chopped over whole periods only.
.param under = {gain > 30 ? 1 : 0}
.param t_end = {under ? 53 * period : 66 * period}
.param ref_stop = {under ? 1 : 46 * period}
.param ref_start = {under ? 1 : 56 * period}
* Just under the threshold: 6 nA is 25 mV at tt and 27 mV at ss_cold, and the band-top tone adds
* about 7 mV of ripple through the detector's low-pass, against 40 mV (bench stepdet). 8 nA tripped it.
.param under_na = 6
.param bw_at = {30 * period}
.param dc_t1 = {20 * period} dc_a1 = 200
.param dc_t2 = {33 * period} dc_a2 = 0
.param dc_t3 = {46 * period} dc_a3 = {under ? under_na : 0}
vsettle sets 0 pwl(0 1 {1.75 * period} 1 {1.75 * period + 2n} 0 {10 * period} 0 {10 * period + 2n} 1
+ {11.75 * period} 1 {11.75 * period + 2n} 0)
vamp amp 0 pwl(0 0 {10 * period} 0 {10 * period + 1n} {top})

.csparam t_end = {t_end}
.csparam period = {period}
.csparam under = {under}

.control
* only what is read: every node of the whole receiver took about 5 GB a run
save v(OUTP) v(OUTN) v(OFP) v(OFN) v(lop) v(VALID) v(VDDA) v(xchip.rst) v(SETTLE)
tran 20n $&t_end 0 50n
* the start (bench/start.inc): rst must fall at the first rising LO edge after SETTLE's first fall
let start_pin = v(SETTLE) - 0.5 * v(VDDA)
let start_at = -1
meas tran start_at when start_pin=0 fall=1
.include bench/start.inc
let tend = time[length(time) - 1]
if tend < t_end - 1n
  echo "steps: the run stopped at $&tend s"
else
  let vout = v(OUTP) - v(OUTN)
  let vfilt = v(OFP) - v(OFN)
  let lo = v(lop) / v(VDDA)
  let rst = v(xchip.rst) / v(VDDA)
  let valid = v(VALID) / v(VDDA)
  linearize vout vfilt lo rst valid
  wrdata steps_wave.txt vout vfilt lo rst valid
  let p = period
  echo "period $&p" > steps_plan.txt
  let a = 8 * p
  let b = 10 * p
  echo "zero $&a $&b" >> steps_plan.txt
  let a = 17 * p
  let b = 20 * p
  echo "settled $&a $&b" >> steps_plan.txt
  let a = 20 * p
  let b = 33 * p
  echo "step up $&a $&b" >> steps_plan.txt
  let a = 33 * p
  let b = 46 * p
  echo "step down $&a $&b" >> steps_plan.txt
  if under
    let a = 46 * p
    echo "step under $&a $&t_end" >> steps_plan.txt
  else
    let a = 45 * p
    let b = 56 * p
    echo "refstop ref $&a $&b $&t_end" >> steps_plan.txt
  end
end
.endc
.end
