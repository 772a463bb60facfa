hokpilot refret: REF stopped for 200 us and resumed, held at level {hold}, with BW low and then BW high

.include bench/chain.inc
.include bench/tran_aid.inc
.include bench/filter.inc

vdda VDDA 0 {vdd}
.param top = {gain > 30 ? 20 : (gain > 20 ? 60 : 200)}

* SEQUENCE
* In periods, as bench steps up to its settled reading (bench/steps_run.inc): SETTLE until 1.75, no
* tone until 10, the tone from 10 with SETTLE again until 11.75 (release at 12); zero-tone reading
* 8-10 and settled reading 17-20 (VALID high from 7 and 17; bench/start.inc checks the first release,
* at 2).
* Then two REF stops, each from the rising edge at S to the rising edge at S + 11, 200 us and more
* without an edge: BW low for the first (S = 20, read to 40) and high from 40 for the second (S = 41,
* read to the end at 61). hold = 0 stops REF low after its fall at S + 0.5, so it resumes high, with
* the rising edge at S + 11; hold = 1 keeps REF high from S, so it resumes low, with a falling edge
* at S + 10.5 and the first rising edge half a period later.
.param ref_first = {20 * period}
.param ref_second = {41 * period}
.param ref_stop = {ref_first + (hold > 0.5 ? period / 4 : period)}
.param ref_start = {ref_stop + 10 * period}
.param ref_stop2 = {ref_second + (hold > 0.5 ? period / 4 : period)}
.param ref_start2 = {ref_stop2 + 10 * period}
.param ref_hold = {hold}
.param bw_at = {40 * period}
.param t_end = {61 * period}
vsettle sets 0 pwl(0 1 {1.75 * period} 1 {1.75 * period + 2n} 0 {10 * period} 0 {10 * period + 2n} 1
+ {11.75 * period} 1 {11.75 * period + 2n} 0)
vamp amp 0 pwl(0 0 {10 * period} 0 {10 * period + 1n} {top})

.csparam t_end = {t_end}
.csparam period = {period}
.csparam ref_first = {ref_first}
.csparam ref_start = {ref_start}
.csparam ref_second = {ref_second}
.csparam ref_start2 = {ref_start2}

.control
.include bench/steps_run.inc
if ran
  let b = 40 * p
  echo "refstop bwlow $&ref_first $&ref_start $&b" >> steps_plan.txt
  echo "refstop bwhigh $&ref_second $&ref_start2 $&t_end" >> steps_plan.txt
end
.endc
.end
