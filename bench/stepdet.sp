stepdet: step detector on the Gilbert cell, threshold, latency, overload and supply current
.include netlist/gilbert.sp
.include netlist/lodrv.sp
.include netlist/stepdet.sp
* SUPPLIES
vdd vdda 0 {vdd}
* own supplies for the LO driver and the detector
vdl vddlo 0 {vdd}
vds vddsd 0 {vdd}
iibg 0 ibg 10u
iib ib 0 5u
* REF
* 50 kHz, 2 ns edges through 1 kOhm, rising at t = 0; low in the DC sweeps, so the LO is static there
vref refdrive 0 pulse(0 {vdd} 0 2n 2n 9.998u 20u)
rref refdrive ref 1k
xlo ref lop lon vddlo 0 lodrv
* INPUT
* DC difference from vstep, swept in .dc; in the transient 70 mV from 260 us
vstep offset 0 dc 0 pwl(0 0 260u 0 260.001u 70m)
* tone in phase with REF, 78 mV peak (twice the band top) for 10 periods from 20 us,
* started and stopped at zero crossings
vamp amplitude 0 pwl(0 0 20u 0 20.001u 78m 220u 78m 220.001u 0)
bp inp 0 v = 1.5 + 0.5*(v(offset) + v(amplitude)*sin(2*pi*50k*time))
bn inn 0 v = 1.5 - 0.5*(v(offset) + v(amplitude)*sin(2*pi*50k*time))
xg inp inn lop lon outp outn sensep sensen ibg vdda 0 gilbert
clp outp 0 10p
cln outn 0 10p
* DETECTOR
xsd sensep sensen ib trip vddsd 0 stepdet
* one hv gate and 20 fF
xlp tripn trip vdda vdda sg13_hv_pmos w=1u l=0.5u
xln tripn trip 0 0 sg13_hv_nmos w=0.5u l=0.5u
ctrip trip 0 20f
* REF starts low. Without the nodeset, gmin stepping can leave the LO latch
* on a false operating point (a node above vdda).
.nodeset v(lop)=0 v(lon)={vdd}
.option method=gear reltol=1e-4 abstol=1e-14
.control
save v(trip) v(vddsd) v(offset) i(vds)
* a failed measure keeps its old value: start every one out of range
let tp = 1e9
let tn = -1e9
let tl = -1
let ia = 1
let it = 1
* THRESHOLDS
* LO static, so the low-pass holds the sense difference; 0.1 mV steps
dc vstep 0 80m 0.1m
let vh = v(vddsd)[0]/2
meas dc tp when v(trip)=vh rise=1
* a sweep that stopped early ends short of its last step
let dcp_end = v(offset)[length(v(offset)) - 1]
dc vstep 0 -80m -0.1m
let vh = v(vddsd)[0]/2
meas dc tn when v(trip)=vh rise=1
let dcn_end = v(offset)[length(v(offset)) - 1]
* LO RUNNING
tran 20n 320u 0 20n
let vh = v(vddsd)[0]/2
* trip rising edges from the tone's start until 40 us after it stopped
let hi = v(trip) gt vh
let n = length(hi)
let up = (hi[1,n-1] - hi[0,n-2]) gt 0
let inside = (time[1,n-1] gt 20u) and (time[1,n-1] lt 260u)
let ov = floor(mean(up*inside)*length(up) + 0.5)
meas tran ia avg i(vds) from=240u to=260u
meas tran tl when v(trip)=vh rise=1 from=260u
meas tran it avg i(vds) from=310u to=320u
* an aborted run still measures over what it has: check its end
let tend = time[length(time) - 1]
let ran = tend gt 319.9u
* each figure only from the measures it rests on
* A whole sweep without a trip prints its end, 80 mV, as the threshold: it lies beyond.
if (dc1.dcp_end gt 79.9m) and (dc1.tp gt 0) and (dc1.tp lt 80m)
  let thr_pos_mv = dc1.tp*1e3
  echo "thr_pos_mv = $&thr_pos_mv"
else
  if dc1.dcp_end gt 79.9m
    echo "stepdet: trip did not rise for a positive difference up to 80 mV"
    echo "thr_pos_mv = 80"
  else
    echo "stepdet: the positive sweep stopped early"
  end
end
if (dc2.dcn_end lt -79.9m) and (dc2.tn lt 0) and (dc2.tn gt -80m)
  let thr_neg_mv = -dc2.tn*1e3
  echo "thr_neg_mv = $&thr_neg_mv"
else
  if dc2.dcn_end lt -79.9m
    echo "stepdet: trip did not rise for a negative difference down to -80 mV"
    echo "thr_neg_mv = 80"
  else
    echo "stepdet: the negative sweep stopped early"
  end
end
if ran and (tl gt 260u) and (tl lt 310u) and (it lt 0)
  let latency_us = (tl - 260u)*1e6
  let idd_trip_ua = -it*1e6
  echo "latency_us = $&latency_us"
  * supply current with trip high, over the last 10 us
  echo "idd_trip_ua = $&idd_trip_ua"
else
  echo "stepdet: trip did not rise within 50 us of the 70 mV step"
end
if ran and (ia lt 0)
  let ov_trips = ov
  let idd_ua = -ia*1e6
  echo "ov_trips = $&ov_trips"
  * idle, after the tone
  echo "idd_ua = $&idd_ua"
else
  echo "stepdet: the transient stopped early, no overload or current figures"
end
.endc
.end
