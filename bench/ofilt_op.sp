ofilt: gain, IIR time constant, update time, ripple and supply current, from power-up
.include netlist/ofilt.sp
.include netlist/lodrv.sp

* SUPPLIES AND BIAS
* From zero in 1 us with every node at 0 V: no Newton operating point to find, and the
* integrator's start from its outputs at vss is part of the run.
vdd vdda 0 pwl(0 0 1u {vdd})
* own supply for the LO driver, so that vdd carries ofilt's current alone
vdl vddlo 0 pwl(0 0 1u {vdd})
iib ib 0 pwl(0 0 1u 10u)
* vcmp as the bias block makes it at the five corners, through its 100 kOhm and 2 pF
bvcm vcmref 0 v = {vdd} < 3.15 ? (temper > 0 ? 1.64 : 1.43) : ({vdd} > 3.45 ? (temper > 0 ? 1.63 : 1.39) : 1.51)
rvcm vcmref vcm 100k
cvcm vcm 0 2p

* REF
* 50 kHz, 2 ns edges through 1 kOhm, rising at 10 us + n 20 us
vref refdrive 0 pulse(0 {vdd} 10u 2n 2n 9.998u 20u)
rref refdrive ref 1k
xlo ref lop lon vddlo 0 lodrv

* INPUTS
* The Gilbert outputs: 27.7 kOhm and 10 pF at vdd - 0.7 V. Their difference is 0, then
* +100 mV from 30.5 us and -100 mV from 70.5 us: each step falls in the reset after a dump.
vdiff diff 0 pwl(0 0 30.5u 0 30.51u 0.1 70.5u 0.1 70.51u -0.1)
bsp sp 0 v = v(vdda) - 0.7 + v(diff) / 2
bsn sn 0 v = v(vdda) - 0.7 - v(diff) / 2
rsp sp inp 27.7k
rsn sn inn 27.7k
cip inp 0 10p
cin inn 0 10p

* CONTROL PINS
* hold high to 5 us; bw low and valid high to 80 us, both high to 160 us, then valid low
vhold holddrive 0 pwl(0 0 1u {vdd} 5u {vdd} 5.002u 0)
vvalid validdrive 0 pwl(0 0 1u {vdd} 160u {vdd} 160.002u 0)
vbw bwdrive 0 pwl(0 0 80u 0 80.002u {vdd})
rhold holddrive hold 1k
rvalid validdrive valid 1k
rbw bwdrive bw 1k

xf inp inn lop bw valid hold outp outn vcm ib vdda 0 ofilt
clp outp 0 10p
cln outn 0 10p

* Each IIR update moves about 20 fC: the default chgtol of 10 fC put the time constant out by
* 4%. With a looser reltol, or without cshunt, PSP's Newton failed at logic edges ('timestep
* too small').
.option method=gear reltol=1e-4 chgtol=1e-16 cshunt=1e-15
.control
save outp outn i(vdd) vdda xf.sample xf.reset
tran 5n 190u 0 200n uic
let vod = v(outp) - v(outn)
* a failed measure keeps its old value: start every one out of range
let held0 = 1e9
let held1 = 1e9
let settled = 1e9
let tu = -1
let pp1 = -1
let pp2 = -1
let v0 = 1e9
let v4 = 1e9
let v1 = 1e9
let idd = 1e9
let tc = -1
let to = -1
* GAIN: the held values of a zero period (10-30 us) and of a 100 mV period (50-70 us)
meas tran held0 avg vod from=32u to=49.5u
meas tran held1 avg vod from=72u to=89.5u
* UPDATE TIME: the 50 us update, from 0 to the 100 mV value
meas tran settled avg vod from=55u to=69.5u
let err = abs(vod - settled) - 1e-3 * abs(settled)
meas tran tu when err=0 fall=last from=50u to=55u
* RIPPLE: the 100 mV value held from 50 and 70 us, outside the first 1.5 us after each edge
meas tran pp1 pp vod from=51.5u to=69.95u
meas tran pp2 pp vod from=71.5u to=89.95u
* IIR: the hold written directly with the 100 mV value at 70 us; from 80 us bw is high, so
* the dumps at 90 to 150 us are four IIR updates towards the -100 mV value; valid low from
* 160 us writes that value whole at 170 us.
meas tran v0 avg vod from=72u to=79u
meas tran v4 avg vod from=152u to=159u
meas tran v1 avg vod from=172u to=189.5u
* WINDOW: the input is cut from the start of the sample to the end of the reset after the 50 us edge
let half = v(vdda) / 2
meas tran tc when v(xf.sample)=half rise=1 from=49.5u
meas tran to when v(xf.reset)=half fall=1 from=50u
* SUPPLY CURRENT over two whole periods
meas tran idd avg i(vdd) from=30u to=70u
* an aborted run still measures over what it has: check its end
let tend = time[length(time) - 1]
let ok = (tend gt 189.9u) and (held0 lt 1e8) and (held1 lt 1e8) and (settled lt 1e8) and (tu gt 50u)
let ok = ok and (tc gt 50u) and (to gt tc) and (to lt 55u) and (pp1 ge 0) and (pp2 ge 0) and (v0 lt 1e8) and (v4 lt 1e8) and (v1 lt 1e8)
let ok = ok and (idd lt 0) and (held1 - held0 gt 0.1) and (v1 - v4 lt 0) and (v4 - v0 lt 0)
if ok
  let gain = (held1 - held0) / 0.1
  let ratio = (v1 - v4) / (v1 - v0)
  let iir_periods = -4 / ln(ratio)
  let t_update_us = (tu - 50u) * 1e6
  let ripple_pct = pp1 / abs(held1) * 100
  if pp2 gt pp1
    let ripple_pct = pp2 / abs(held1) * 100
  end
  let idd_ua = -idd * 1e6
  let held_mv = held1 * 1e3
  echo "gain = $&gain"
  echo "iir_periods = $&iir_periods"
  echo "t_update_us = $&t_update_us"
  echo "ripple_pct = $&ripple_pct"
  * the held value the ripple is taken on
  echo "held_mv = $&held_mv"
  echo "idd_ua = $&idd_ua"
  * the integration window for the chain model: it closes at t_close and opens at t_open after
  * each rising REF edge
  let t_close_us = (tc - 50u) * 1e6
  let t_open_us = (to - 50u) * 1e6
  echo "t_close_us = $&t_close_us"
  echo "t_open_us = $&t_open_us"
else
  echo "ofilt_op: a measure failed, no figures"
end
.endc
.end
