hokpilot powerup: all-zero start, VDDA ramp of {ramp_us} us, SETTLE held low, then 50 nA at 25 dB

.include bench/chain.inc
.include bench/load.inc

.param gain = 25
.param ramp = {ramp_us * 1u}
.param check = {ceil((ramp + 200u) / period) * period}
.csparam tramp = {ramp}
.csparam tcheck = {check}
.csparam tstop = {check + 320u}
* At most 10 ns a step on the 1 ms ramp: with 50 ns, ss_cold stopped on 'timestep too small' with
* NaN iterates at VDDA 0.83 V, where the missing-REF timer's comparator turns hold over in the
* bias block; 10 ns steps ran through (scratch run of this deck at ss_cold). The 1 us ramp keeps 50 ns.
.csparam tmax = {ramp_us > 100 ? 10n : 50n}

vdda VDDA 0 pwl(0 0 {ramp} {vdd})
vsettle sets 0 0

* SEQUENCE
* Couplers checked at the check time, zero-tone output over the next 5 periods, then the tone.
vamp amp 0 pwl(0 0 {check + 160u} 0 {check + 160.001u} 50)

.control
* only what is read: every node over 150 000 time points of the 1 ms ramp took 5 GB
save v(OUTP) v(OUTN) v(xchip.rst) v(xchip.ap) v(xchip.an) v(xchip.dp) v(xchip.dn) v(xchip.vcm1) v(xchip.vcmd)
tran 20n $&tstop 0 $&tmax uic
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
