chain model, Gilbert cell: demodulated output against in-phase tone amplitude, and the LO duty
.include netlist/gilbert.sp
.include netlist/lodrv.sp
.option method=gear reltol=1e-4 abstol=1e-14

* SUPPLY AND BIAS
* the command puts the bias block's levels and currents at this corner in .params
vdd vdda 0 {vdd}
iib 0 ib {ib_gil}

* REF
* 50 kHz, 2 ns edges through 1 kOhm, rising at t = 0
vref refdrive 0 pulse(0 {vdd} 0 2n 2n 9.998u 20u)
rref refdrive ref 1k
xlo ref lop lon vdda 0 lodrv
cwlop lop 0 20f
cwlon lon 0 20f

* TONE
* in phase with REF at the input pins about vcmd, 8 periods a step, stepped at zero crossings;
* the steps reach ten times the band top to show where the cell compresses
vamp amplitude 0 pwl(0 0 160u 0m 160.001u 2m 320u 2m 320.001u 5m
+ 480u 5m 480.001u 10m 640u 10m 640.001u 20m 800u 20m 800.001u 40m
+ 960u 40m 960.001u 70m 1120u 70m 1120.001u 100m 1280u 100m 1280.001u 150m
+ 1440u 150m 1440.001u 200m 1600u 200m 1600.001u 300m 1760u 300m 1760.001u 400m
+ 1920u 400m)
btp inp 0 v = {vcmd} + 0.5 * v(amplitude) * sin(2 * pi * 50k * time)
btn inn 0 v = {vcmd} - 0.5 * v(amplitude) * sin(2 * pi * 50k * time)
xg inp inn lop lon outp outn sensep sensen ib vdda 0 gilbert

* LOAD
clp outp 0 10p
cln outn 0 10p
* the output filter's input resistors, as ofilt draws them; their far ends are the integrator's
* virtual ground, which carries no difference, so here they meet at one node
xrfp outp filtersum 0 rhigh w=0.5u l=87.5u b=9
xrfn outn filtersum 0 rhigh w=0.5u l=87.5u b=9
* REF starts low
.nodeset v(lop)=0 v(lon)={vdd}

.control
tran 20n 1920u 0 20n
let vod = v(outp) - v(outn)
let vlo = v(lop) - v(lon)
* last 5 whole periods of each step
meas tran a0 avg vod from=60u to=160u
meas tran a1 avg vod from=220u to=320u
meas tran a2 avg vod from=380u to=480u
meas tran a3 avg vod from=540u to=640u
meas tran a4 avg vod from=700u to=800u
meas tran a5 avg vod from=860u to=960u
meas tran a6 avg vod from=1020u to=1120u
meas tran a7 avg vod from=1180u to=1280u
meas tran a8 avg vod from=1340u to=1440u
meas tran a9 avg vod from=1500u to=1600u
meas tran a10 avg vod from=1660u to=1760u
meas tran a11 avg vod from=1820u to=1920u
* each step's amplitude, as the source holds it
meas tran x0 avg v(amplitude) from=60u to=160u
meas tran x1 avg v(amplitude) from=220u to=320u
meas tran x2 avg v(amplitude) from=380u to=480u
meas tran x3 avg v(amplitude) from=540u to=640u
meas tran x4 avg v(amplitude) from=700u to=800u
meas tran x5 avg v(amplitude) from=860u to=960u
meas tran x6 avg v(amplitude) from=1020u to=1120u
meas tran x7 avg v(amplitude) from=1180u to=1280u
meas tran x8 avg v(amplitude) from=1340u to=1440u
meas tran x9 avg v(amplitude) from=1500u to=1600u
meas tran x10 avg v(amplitude) from=1660u to=1760u
meas tran x11 avg v(amplitude) from=1820u to=1920u
* LO crossings in the second period
meas tran t_on when vlo=0 rise=1 from=20u
meas tran t_off when vlo=0 fall=1 from=20u
let tend = time[length(time) - 1]
if tend > 1919.9u
  let duty = (t_off - t_on) / 20u
  print x0 a0
  print x1 a1
  print x2 a2
  print x3 a3
  print x4 a4
  print x5 a5
  print x6 a6
  print x7 a7
  print x8 a8
  print x9 a9
  print x10 a10
  print x11 a11
  print duty
else
  echo "model_gilbert: the run stopped early"
end
.endc
.end
