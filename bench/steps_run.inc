* THE RUN OF A STEP DECK, for the control blocks of benches steps and refret. The deck sets t_end and
* period (csparams) and the sequence both share: SETTLE until 1.75 periods, no tone until 10, the tone
* from 10 with SETTLE again until 11.75 (release at 12), zero-tone reading 8-10 and settled reading
* 17-20. The run saves only what measure/steps.py reads (every node of the whole receiver took about
* 5 GB a run), checks its start (bench/start.inc), writes the wave and the plan's first three lines,
* and sets ran to 1 when it reached t_end (0 when it stopped short); the deck then appends its own
* segments to steps_plan.txt.
save v(OUTP) v(OUTN) v(OFP) v(OFN) v(lop) v(VALID) v(VDDA) v(xchip.rst) v(SETTLE)
tran 20n $&t_end 0 50n
* rst must fall at the first rising LO edge after SETTLE's first fall
let start_pin = v(SETTLE) - 0.5 * v(VDDA)
let start_at = -1
meas tran start_at when start_pin=0 fall=1
.include bench/start.inc
let tend = time[length(time) - 1]
if tend < t_end - 1n
  echo "steps: the run stopped at $&tend s"
  let ran = 0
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
  * in the plot that linearize made, which is now the current one
  let ran = 1
end
