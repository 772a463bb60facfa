hokpilot chain_noise: input-referred noise at 50 kHz, TIA and the whole path to the Gilbert input, 35 dB

.include bench/chain.inc
.include bench/ac_aid.inc
.include bench/load.inc

.param gain = 35
vdda VDDA 0 {vdd}
vsettle sets 0 0
vamp amp 0 0
iac IIN 0 dc 0 ac 1

.control
noise v(xchip.tp, xchip.tn) iac dec 1 50k 50k
noise v(xchip.dp, xchip.dn) iac dec 1 50k 50k
let in_tia_pa = noise1.inoise_spectrum * 1e12
let in_total_pa = noise2.inoise_spectrum * 1e12
let in_post_pa = sqrt(in_total_pa^2 - in_tia_pa^2)
echo "in_tia_pa = $&in_tia_pa"
echo "in_post_pa = $&in_post_pa"
echo "in_total_pa = $&in_total_pa"
.endc
.end
