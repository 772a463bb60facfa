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
* release, at 2). +200 nA at 20, back to 1 uA at 33, to the end at 46. At 35 dB a step just under
* the detector's threshold at 46 to the end at 53. BW is low to 30 and high from 30, so the +200 nA
* step runs with the hold written directly and the rest with the IIR. Each step lands on a rising LO
* edge, so the DC it adds at the Gilbert input is chopped over whole periods only. REF's stop and
* return is bench refret.
.param under = {gain > 30 ? 1 : 0}
.param t_end = {under ? 53 * period : 46 * period}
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
.include bench/steps_run.inc
if ran
  let a = 20 * p
  let b = 33 * p
  echo "step up $&a $&b" >> steps_plan.txt
  let a = 33 * p
  let b = 46 * p
  echo "step down $&a $&b" >> steps_plan.txt
  if under
    let a = 46 * p
    echo "step under $&a $&t_end" >> steps_plan.txt
  end
end
.endc
.end
