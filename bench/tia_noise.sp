tia input-referred current noise at 50 kHz
.include netlist/tia.sp
.include netlist/accouple.sp
.include netlist/postamp.sp
.include bench/tia_load.inc
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
vdd vdda 0 {vdd}
* bias sink and vcm through 1 kOhm
ibias ib 0 10u
vcmref vcmsrc 0 1.0
rcm vcmsrc vcm 1k
* photodiode: 4 pF, noiseless 1 uA out of iin
cpd iin 0 4p
iph iin 0 dc 1u ac 1
xt iin outp outn vcm ib vdda 0 tia
* next stage
xload outp outn vdda 0 tiaload
.control
noise v(outp,outn) iph dec 1 50k 50k 1
setplot noise1
let in_pa = inoise_spectrum*1e12
* No share by device: the extracted TIA's devices are renumbered.
let zt_kohm = onoise_spectrum/inoise_spectrum/1e3
print in_pa zt_kohm
.endc
.end
