chain model, front end: TIA transimpedance, C1 transfer and TIA noise, bias from the bias block's run
.include netlist/tia.sp
.include netlist/accouple.sp
.include netlist/postamp.sp
.include bench/tia_load.inc
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* SUPPLY AND BIAS
* the command puts the bias block's levels and currents at this corner in .params
vdd vdda 0 {vdd}
ibias ib 0 {ib_tia}
vcmref vcmsrc 0 {vcmt}
rcm vcmsrc vcm 1k

* PHOTODIODE
* 4 pF, noiseless 1 uA out of iin
cpd iin 0 4p
iph iin 0 dc 1u ac 1
xt iin outp outn vcm ib vdda 0 tia

* LOAD
* C1 into the post-amp, as the chain has it
xload outp outn vdda 0 tiaload

.control
ac dec 20 1 10meg
let zt = v(outp) - v(outn)
let c1 = (v(xload.ap) - v(xload.an)) / (v(outp) - v(outn))
wrdata front_zt.txt zt
wrdata front_c1.txt c1
noise v(outp, outn) iph dec 20 1k 1meg
setplot noise1
wrdata front_noise.txt inoise_spectrum
.endc
.end
