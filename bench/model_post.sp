chain model, post-amp: gain and band at each setting, C2 transfer and input noise, bias from the bias block's run
.include netlist/postamp.sp
.include netlist/accouple.sp
.include netlist/gilbert.sp
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* SUPPLY AND BIAS
* the command puts the bias block's levels and currents at this corner in .params
vdd vdda 0 {vdd}
ib ib 0 {ib_pa}
vcmref vcmref 0 {vcmp}
rvcm vcmref vcm 1k
vcm1 vcm1s 0 {vcm1}
rvcm1 vcm1s vcm1 1k

* GAIN CODE
* sel1 sel0 set G1 G0 as 0 or 1: 1x = 35 dB, 01 = 25 dB, 00 = 15 dB
vsel1 sel1 0 0
vsel0 sel0 0 0
bg1 g1s 0 v = v(sel1) * v(vdda)
bg0 g0s 0 v = v(sel0) * v(vdda)
rg1 g1s g1 1k
rg0 g0s g0 1k

* INPUT
* one differential source about vcm1, noiseless 1 kOhm source resistors as C1's output
vdm dm 0 dc 0 ac 1
eip sp 0 poly(2) vcm1 0 dm 0 0 1 0.5
ein sn 0 poly(2) vcm1 0 dm 0 0 1 -0.5
rsp sp inp 1k noisy=0
rsn sn inn 1k noisy=0
xpa inp inn pp pn vcm g1 g0 ib vdda 0 postamp
cwpp pp 0 20f
cwpn pn 0 20f

* LOAD
* C2 into the Gilbert cell, LO static with lop high
vrst rst 0 0
vcmd vcmds 0 {vcmd}
rcmd vcmds vcmd 1k
xc2 pp pn dp dn vcmd rst vdda 0 accouple
cwdp dp 0 50f
cwdn dn 0 50f
iig 0 igil {ib_gil}
vlop lop 0 {vdd}
vlon lon 0 0
xg dp dn lop lon outp outn sensep sensen igil vdda 0 gilbert
coutp outp 0 10p
coutn outn 0 10p
* The coupled nodes and the pseudo-resistor midpoints hang on ~1e-13 S; a 1e30 H choke to vcmd
* holds their DC where the reset leaves it and is open in every sweep here.
lhp dp vcmd 1e30
lhn dn vcmd 1e30
lhmp xc2.midp vcmd 1e30
lhmn xc2.midn vcmd 1e30

.control
* each noise analysis leaves two plots, the spectrum first: noise1, noise3, noise5
* 15 dB
ac dec 20 1 10meg
let a = (v(pp) - v(pn)) / (v(inp) - v(inn))
let c2 = (v(dp) - v(dn)) / (v(pp) - v(pn))
wrdata post_15.txt a
wrdata post_c2_15.txt c2
noise v(pp, pn) vdm dec 20 1k 1meg
setplot noise1
wrdata post_noise_15.txt inoise_spectrum
* 25 dB
alter vsel0 dc = 1
ac dec 20 1 10meg
let a = (v(pp) - v(pn)) / (v(inp) - v(inn))
let c2 = (v(dp) - v(dn)) / (v(pp) - v(pn))
wrdata post_25.txt a
wrdata post_c2_25.txt c2
noise v(pp, pn) vdm dec 20 1k 1meg
setplot noise3
wrdata post_noise_25.txt inoise_spectrum
* 35 dB
alter vsel0 dc = 0
alter vsel1 dc = 1
ac dec 20 1 10meg
let a = (v(pp) - v(pn)) / (v(inp) - v(inn))
let c2 = (v(dp) - v(dn)) / (v(pp) - v(pn))
wrdata post_35.txt a
wrdata post_c2_35.txt c2
noise v(pp, pn) vdm dec 20 1k 1meg
setplot noise5
wrdata post_noise_35.txt inoise_spectrum
.endc
.end
