lodrv: LO duty, crossing and supply current with the Gilbert quad as load
.include netlist/lodrv.sp
.include netlist/gilbert.sp
* SUPPLIES
vdd vdda 0 {vdd}
* own supply for the driver current
vdl vddlo 0 {vdd}
iib 0 ib 10u
* REF
* 50 kHz, 2 ns edges through 1 kOhm, rising at t = 0
vref refdrive 0 pulse(0 {vdd} 0 2n 2n 9.998u 20u)
rref refdrive ref 1k
xlo ref lop lon vddlo 0 lodrv
* LOAD
* the quad, inputs at 1.5 V
vin in 0 1.5
xg in in lop lon outp outn sensep sensen ib vdda 0 gilbert
clp outp 0 10p
cln outn 0 10p
* REF starts low. Without the nodeset, gmin stepping can leave the latch on a
* false operating point (a node above vdda).
.nodeset v(lop)=0 v(lon)={vdd}
.option method=gear reltol=1e-4
.control
tran 1n 100u 0 2n
* three periods after 40 us, crossings at vdd/2
let vh = v(vddlo)/2
let hi = (v(lop) + v(lon) + abs(v(lop) - v(lon)))/2
* a failed measure keeps its old value: start every one at -1
let tlr1 = -1
let tlr2 = -1
let tlr3 = -1
let tlf1 = -1
let tlf2 = -1
let tlf3 = -1
let tnr1 = -1
let tnr2 = -1
let tnr3 = -1
let tnf1 = -1
let tnf2 = -1
let tnf3 = -1
let him = -1
let iavg = 1
meas tran tlr1 when v(lop)=vh rise=1 td=35u
meas tran tlr2 when v(lop)=vh rise=2 td=35u
meas tran tlr3 when v(lop)=vh rise=3 td=35u
meas tran tlf1 when v(lop)=vh fall=1 td=35u
meas tran tlf2 when v(lop)=vh fall=2 td=35u
meas tran tlf3 when v(lop)=vh fall=3 td=35u
meas tran tnr1 when v(lon)=vh rise=1 td=35u
meas tran tnr2 when v(lon)=vh rise=2 td=35u
meas tran tnr3 when v(lon)=vh rise=3 td=35u
meas tran tnf1 when v(lon)=vh fall=1 td=35u
meas tran tnf2 when v(lon)=vh fall=2 td=35u
meas tran tnf3 when v(lon)=vh fall=3 td=35u
meas tran him min hi from=35u to=100u
meas tran iavg avg i(vdl) from=40u to=100u
* an aborted run still measures over what it has: check its end
let tend = time[length(time) - 1]
* each crossing in its own half period
let ok = (tend gt 99.9u) and (tlr1 gt 39u) and (tlr1 lt 41u) and (tlr2 gt 59u) and (tlr2 lt 61u)
let ok = ok and (tlr3 gt 79u) and (tlr3 lt 81u)
let ok = ok and (tnf1 gt 39u) and (tnf1 lt 41u) and (tnf2 gt 59u) and (tnf2 lt 61u)
let ok = ok and (tnf3 gt 79u) and (tnf3 lt 81u)
let ok = ok and (tlf1 gt 49u) and (tlf1 lt 51u) and (tlf2 gt 69u) and (tlf2 lt 71u)
let ok = ok and (tlf3 gt 89u) and (tlf3 lt 91u)
let ok = ok and (tnr1 gt 49u) and (tnr1 lt 51u) and (tnr2 gt 69u) and (tnr2 lt 71u)
let ok = ok and (tnr3 gt 89u) and (tnr3 lt 91u)
let ok = ok and (him gt 0) and (iavg lt 0.5u)
if ok
  * duty: lop high time per period, mean of three periods
  let duty_pct = ((tlf1 - tlr1) + (tlf2 - tlr2) + (tlf3 - tlr3))/60u*100
  * both high: lop rises before lon falls, lon rises before lop falls
  let ov = vector(6)
  let ov[0] = tnf1 - tlr1
  let ov[1] = tnf2 - tlr2
  let ov[2] = tnf3 - tlr3
  let ov[3] = tlf1 - tnr1
  let ov[4] = tlf2 - tnr2
  let ov[5] = tlf3 - tnr3
  let overlap_ns = vecmin(ov)*1e9
  let ilo_ua = -iavg*1e6
  echo "duty_pct = $&duty_pct"
  echo "overlap_ns = $&overlap_ns"
  * The upper of lop and lon never went below vdd/2, so both were never low.
  if him gt vh[0]
    echo "both_low_ns = 0"
  else
    if overlap_ns lt 0
      let both_low_ns = -overlap_ns
      echo "both_low_ns = $&both_low_ns"
    end
  end
  echo "ilo_ua = $&ilo_ua"
else
  echo "lodrv: a crossing was not found, no figures"
end
.endc
.end
