tia loop gains, DM and CM, Tian's method at series probes
.include netlist/tia.sp
.include netlist/accouple.sp
.include netlist/postamp.sp
.include bench/tia_load.inc
.option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9
* With the extracted TIA, gmin and source stepping find no operating point at ss, -40 C with fast
* resistors, though a power-up transient settles there; a start near the TIA's levels does.
.nodeset v(outp)=1.035 v(outn)=0.965 v(iin)=0.965 v(xt.dummy)=0.965
vdd vdda 0 {vdd}

* SURROUNDINGS
* photodiode, 10 uA bias sink, vcm through 1 kOhm, the next stage
ibias ib 0 10u
vcmsrc vcmref 0 1.0
rcm vcmref vcm 1k
cpd iin 0 4p
iph iin 0 dc 1u
xload outp outn vdda 0 tiaload
xt iin outp outn vcm ib vdda 0 tia

* PROBES
* measure/tia_loop.py reconnects the TIA's feedback resistors from iin and dummy, and the CMFB
* filter resistor from sinkgate, to the nodes loopbreakp, loopbreakn and loopbreakc. The wiring
* and gate capacitance of those nets stay on the amplifier side of each probe.
vdp iin xt.loopbreakp dc 0 ac 0
vdn xt.dummy xt.loopbreakn dc 0 ac 0
idp 0 iin dc 0 ac 0
idn 0 xt.dummy dc 0 ac 0
vc xt.sinkgate xt.loopbreakc dc 0 ac 0
ic 0 xt.sinkgate dc 0 ac 0

.control
op
* DM: voltage then current, in antiphase on the two inputs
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
* CM: at the sink gates
alter vc acmag=1
ac dec 20 1k 1g
alter vc acmag=0
alter ic acmag=1
ac dec 20 1k 1g
* Tian: L = -1/(1 - 1/(2(i1 v2 - v1 i2) + v1 + i2))
let i1 = (ac1.i(vdp) - ac1.i(vdn)) / 2
let i2 = (ac2.i(vdp) - ac2.i(vdn)) / 2
let v1 = (ac1.v(iin) - ac1.v(xt.dummy)) / 2
let v2 = (ac2.v(iin) - ac2.v(xt.dummy)) / 2
let l = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
wrdata loop_dm.txt l
let i1 = ac3.i(vc)
let i2 = ac4.i(vc)
let v1 = ac3.v(xt.sinkgate)
let v2 = ac4.v(xt.sinkgate)
let l = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
wrdata loop_cm.txt l
.endc
.end
