gilbert_op: demodulated output against tone amplitude, tail sink margin
.include netlist/gilbert.sp
.include netlist/lodrv.sp
* SUPPLIES
vdd vdda 0 {vdd}
* own supply for the LO driver
vdl vddlo 0 {vdd}
iib 0 ib 10u
* REF
* 50 kHz, 2 ns edges through 1 kOhm, rising at t = 0
vref refdrive 0 pulse(0 {vdd} 0 2n 2n 9.998u 20u)
rref refdrive ref 1k
xlo ref lop lon vddlo 0 lodrv
* TONE
* in phase with REF, differential peak 0, 3.9, 12.3, 39 mV, 8 periods each,
* stepped at zero crossings
vamp amplitude 0 pwl(0 0 160u 0 160.001u 3.9m 320u 3.9m 320.001u 12.3m 480u 12.3m 480.001u 39m)
btp tonep 0 v = 1.5 + 0.5*v(amplitude)*sin(2*pi*50k*time)
btn tonen 0 v = 1.5 - 0.5*v(amplitude)*sin(2*pi*50k*time)
* C2 and its bias
cp tonep inp 2.8p
cn tonen inn 2.8p
rbp inp vcmd 1G
rbn inn vcmd 1G
vcmd vcmd 0 1.5
xg inp inn lop lon outp outn sensep sensen ib vdda 0 gilbert
* LOAD
clp outp 0 10p
cln outn 0 10p
* the output filter's input resistors, as ofilt draws them; their far ends are the integrator's
* virtual ground, which carries no difference, so here they meet at one node
xrfp outp filtersum 0 rhigh w=0.5u l=87.5u b=9
xrfn outn filtersum 0 rhigh w=0.5u l=87.5u b=9
* TAIL SINK REPLICAS
* xs1 and xs2 copied, gate and drain driven by copies of ib and the sense ports so that they load
* nothing: their vdss is the sinks' own, and their names hold where an extraction renumbers the cell
egate gate_copy 0 ib 0 1
edrainp drain_copyp 0 sensep 0 1
edrainn drain_copyn 0 sensen 0 1
xreplicap drain_copyp gate_copy 0 0 sg13_hv_nmos w=10u l=2u ng=5
xreplican drain_copyn gate_copy 0 0 sg13_hv_nmos w=10u l=2u ng=5
* REF starts low. Without the nodeset, gmin stepping can leave the LO latch
* on a false operating point (a node above vdda).
.nodeset v(lop)=0 v(lon)={vdd}
.option method=gear reltol=1e-4 abstol=1e-14
.control
save all @n.xreplicap.nsg13_hv_nmos[vdss] @n.xreplican.nsg13_hv_nmos[vdss]
tran 20n 640u 0 20n
let vod = v(outp) - v(outn)
* tail sink margins, Vds at the sense ports, Vdsat from the replicas' PSP vdss, worst over the run
let m1 = v(sensep) - @n.xreplicap.nsg13_hv_nmos[vdss]
let m2 = v(sensen) - @n.xreplican.nsg13_hv_nmos[vdss]
* in-phase tone at the pins and at the sources, 39 mV step
let sn = sin(2*pi*50k*time)
let pin = (v(inp) - v(inn))*sn
let psrc = (v(tonep) - v(tonen))*sn
* a failed measure keeps its old value: start every one out of range
let a0 = 1e9
let a1 = 1e9
let a2 = 1e9
let a3 = 1e9
let mm1 = -1e9
let mm2 = -1e9
let ppin = -1e9
let ppsrc = -1e9
let idd = 1e9
* last 5 whole periods of each step
meas tran a0 avg vod from=60u to=160u
meas tran a1 avg vod from=220u to=320u
meas tran a2 avg vod from=380u to=480u
meas tran a3 avg vod from=540u to=640u
meas tran mm1 min m1 from=1u to=640u
meas tran mm2 min m2 from=1u to=640u
meas tran ppin avg pin from=540u to=640u
meas tran ppsrc avg psrc from=540u to=640u
meas tran idd avg i(vdd) from=60u to=160u
* an aborted run still measures over what it has: check its end
let tend = time[length(time) - 1]
let ok = (tend gt 639.9u) and (a0 lt 1e8) and (a1 lt 1e8) and (a2 lt 1e8) and (a3 lt 1e8)
let ok = ok and (mm1 gt -1e8) and (mm2 gt -1e8) and (ppin gt 0) and (ppsrc gt 0) and (idd lt 0)
if ok
  let out_0_mv = a0*1e3
  let out_3p9_mv = a1*1e3
  let out_12p3_mv = a2*1e3
  let out_39_mv = a3*1e3
  * zero-subtracted, line through the origin by least squares
  let x = vector(3)
  let x[0] = 3.9m
  let x[1] = 12.3m
  let x[2] = 39m
  let y = vector(3)
  let y[0] = a1 - a0
  let y[1] = a2 - a0
  let y[2] = a3 - a0
  let gain = (x[0]*y[0] + x[1]*y[1] + x[2]*y[2])/(x[0]^2 + x[1]^2 + x[2]^2)
  let lin_err_pct = vecmax(abs(y - gain*x)/abs(y))*100
  let in_ratio = ppin/ppsrc
  let tail_margin_mv = mm1*1e3
  if mm2 lt mm1
    let tail_margin_mv = mm2*1e3
  end
  let ivdda_ua = -idd*1e6
  echo "out_0_mv = $&out_0_mv"
  echo "out_3p9_mv = $&out_3p9_mv"
  echo "out_12p3_mv = $&out_12p3_mv"
  echo "out_39_mv = $&out_39_mv"
  * gain: average out per source peak, before C2
  echo "gain = $&gain"
  echo "lin_err_pct = $&lin_err_pct"
  * in_ratio: tone at the pins per tone at the sources (C2 against the pins)
  echo "in_ratio = $&in_ratio"
  echo "tail_margin_mv = $&tail_margin_mv"
  echo "ivdda_ua = $&ivdda_ua"
else
  echo "gilbert_op: a measure failed, no figures"
end
.endc
.end
