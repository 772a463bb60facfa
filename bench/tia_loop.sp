tia loop gains, DM and CM, Tian's method
.include netlist/tia.sp
.include bench/tia_load.inc
.option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9
vdd vdda 0 {vdd}

* SURROUNDINGS
* photodiode, 10 uA bias sink, vcm through 1 kOhm, the next stage
.subckt surround iin outp outn vcm ib vdda vss
ibias ib vss 10u
vcmsrc vcmref vss 1.0
rcm vcmref vcm 1k
cpd iin vss 4p
xload outp outn vdda vss tiaload
.ends

* REFERENCE COPY
iphr iinr 0 dc 1u ac 1
xsr iinr outpr outnr vcmr ibr vdda 0 surround
xr iinr outpr outnr vcmr ibr vdda 0 tia

* PROBED COPY
* Both loops close inside the leaf. Each resistor the loop is broken at is cancelled
* by a copy of itself driven from the same two nodes (its end currents are put back
* with opposite sign) and is then inserted again as a copy through the probe.
* The copies use the leaf's sizes; the check below fails the run if they differ.
iph iin 0 dc 1u ac 1
xs iin outp outn vcm ib vdda 0 surround
xt iin outp outn vcm ib vdda 0 tia

.subckt cancelrf a b vss
ea ac vss a vss 1
eb bc vss b vss 1
va ac ar 0
vb br bc 0
xr ar br vss rppd w=1u l=77u b=3
fa vss a va 1
fb b vss vb 1
.ends
.subckt cancelrc a b vss
ea ac vss a vss 1
eb bc vss b vss 1
va ac ar 0
vb br bc 0
xr ar br vss rhigh w=0.5u l=93u b=3
fa vss a va 1
fb b vss vb 1
.ends

* DM: both feedback resistors, probes at the input gates, driven in antiphase
xkp outp iin 0 cancelrf
xkn outn xt.dummy 0 cancelrf
xfp outp breakp 0 rppd w=1u l=77u b=3
xfn outn breakn 0 rppd w=1u l=77u b=3
vdp iin breakp dc 0 ac 0
vdn xt.dummy breakn dc 0 ac 0
idp 0 iin dc 0 ac 0
idn 0 xt.dummy dc 0 ac 0

* CM: the CMFB filter resistor, probe at the sink gates
xkc xt.cmgate xt.sinkgate 0 cancelrc
xfc xt.cmgate breakc 0 rhigh w=0.5u l=93u b=3
vc xt.sinkgate breakc dc 0 ac 0
ic 0 xt.sinkgate dc 0 ac 0

.control
op
let ddc = abs(v(outp)-v(outpr)) + abs(v(outn)-v(outnr)) + abs(v(xt.sinkgate)-v(xr.sinkgate))
* same transimpedance, DM and CM, with the probes idle
ac dec 20 1k 1g
let ddm = vecmax(mag((v(outp)-v(outn))-(v(outpr)-v(outnr)))/mag(v(outpr)-v(outnr)))
let dcm = vecmax(mag((v(outp)+v(outn))-(v(outpr)+v(outnr)))/mag(v(outpr)+v(outnr)))
print op1.ddc ddm dcm
alter iph acmag=0
alter iphr acmag=0
alter vdp acmag=1
alter vdn acmag=-1
ac dec 20 1k 1g
alter vdp acmag=0
alter vdn acmag=0
alter idp acmag=1
alter idn acmag=-1
ac dec 20 1k 1g
alter idp acmag=0
alter idn acmag=0
alter vc acmag=1
ac dec 20 1k 1g
alter vc acmag=0
alter ic acmag=1
ac dec 20 1k 1g
* Tian: L = -1/(1 - 1/(2(i1 v2 - v1 i2) + v1 + i2))
let i1 = (ac2.i(vdp)-ac2.i(vdn))/2
let i2 = (ac3.i(vdp)-ac3.i(vdn))/2
let v1 = (ac2.v(iin)-ac2.v(xt.dummy))/2
let v2 = (ac3.v(iin)-ac3.v(xt.dummy))/2
let ldm = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let i1 = ac4.i(vc)
let i2 = ac5.i(vc)
let v1 = ac4.v(xt.sinkgate)
let v2 = ac5.v(xt.sinkgate)
let lcm = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
if op1.ddc < 1e-7 & ac1.ddm < 1e-6 & ac1.dcm < 1e-6
  let l = ldm
  wrdata loop_dm.txt l
  let l = lcm
  wrdata loop_cm.txt l
else
  echo "loop: probed copy differs from the leaf, no loop gains written"
end
.endc
.end
