hokpilot powerup: all-zero start, VDDA ramp of {ramp_us} us, SETTLE held low, then 50 nA at 25 dB

.include bench/chain.inc
.include bench/load.inc

.param gain = 25
.param ramp = {ramp_us * 1u}
.param check = {ceil((ramp + 200u) / period) * period}
.csparam tramp = {ramp}
.csparam tcheck = {check}
.csparam tstop = {check + 320u}
* At most 10 ns a step. On the 1 ms ramp with 50 ns, ss_cold stopped on 'timestep too small' with
* NaN iterates at VDDA 0.83 V, where the missing-REF timer's comparator turns hold over in the
* bias block; 10 ns steps ran through (scratch run of this deck at ss_cold). On the 1 us ramp with
* 50 ns at tt, the release flip-flop's slave lost its state inside the step across the POR's end,
* so rst fell with the POR at 90.94 us instead of at the next rising LO edge (100 us); with 10 ns
* steps the slave holds and rst falls at 100.003 us (scratch runs of this deck cut to 125 us).
.csparam tmax = 10n

vdda VDDA 0 pwl(0 0 {ramp} {vdd})
vsettle sets 0 0

* SEQUENCE
* Couplers checked at the check time, zero-tone output over the next 5 periods, then the tone.
vamp amp 0 pwl(0 0 {check + 160u} 0 {check + 160.001u} 50)

.control
* only what is read: every node over 150 000 time points of the 1 ms ramp took 5 GB
save v(OUTP) v(OUTN) v(xchip.rst) v(lop) v(VDDA) v(xchip.xbias.busy2) v(xchip.ap) v(xchip.an) v(xchip.dp) v(xchip.dn) v(xchip.vcm1) v(xchip.vcmd)
tran 20n $&tstop 0 $&tmax uic
* the start (bench/start.inc): rst must fall at the first rising LO edge after the POR ends
let start_pin = v(xchip.xbias.busy2) - 0.5 * v(VDDA)
let start_at = -1
meas tran start_at when start_pin=0 fall=last
.include bench/start.inc
let vout = v(OUTP) - v(OUTN)
meas tran released when v(xchip.rst)=1.5 fall=last
let por_us = (released - tramp) * 1e6
let release_lead_us = (tcheck - released) * 1e6
meas tran ap find v(xchip.ap) at=$&tcheck
meas tran an find v(xchip.an) at=$&tcheck
meas tran dp find v(xchip.dp) at=$&tcheck
meas tran dn find v(xchip.dn) at=$&tcheck
meas tran ref1 find v(xchip.vcm1) at=$&tcheck
meas tran refd find v(xchip.vcmd) at=$&tcheck
let worst = abs(ap - ref1)
if abs(an - ref1) > worst
  let worst = abs(an - ref1)
end
if abs(dp - refd) > worst
  let worst = abs(dp - refd)
end
if abs(dn - refd) > worst
  let worst = abs(dn - refd)
end
let couple_err_mv = worst * 1000
let zero_start = tcheck + 60u
let zero_stop = tcheck + 160u
let tone_start = tcheck + 220u
let tone_stop = tcheck + 320u
meas tran zero avg vout from=$&zero_start to=$&zero_stop
meas tran tone avg vout from=$&tone_start to=$&tone_stop
let vout_mv = (tone - zero) * 1000
echo "por_us = $&por_us"
echo "release_lead_us = $&release_lead_us"
echo "couple_err_mv = $&couple_err_mv"
echo "vout_mv = $&vout_mv"
.endc
.end
