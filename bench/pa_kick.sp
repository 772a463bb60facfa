post-amplifier at {gain} dB: outputs pulled to a rail and released, common mode back where it was
.include netlist/postamp.sp
.include netlist/accouple.sp

* GAIN CODE
* g1 g0: 1x = 35 dB, 01 = 25 dB, 00 = 15 dB
.param sel35 = {gain > 30 ? 1 : 0}
.param sel25 = {gain > 20 && gain < 30 ? 1 : 0}
vg1 g1s 0 {sel35 * vdd}
vg0 g0s 0 {sel25 * vdd}
rg1 g1s g1 1k
rg0 g0s g0 1k

* SUPPLIES AND BIAS
vdd vdda 0 {vdd}
ib ib 0 10u
vcmref vcmref 0 1.5
rvcm vcmref vcm 1k

* INPUT
* vcm1 from a replica follower held at 1.5 V, as the bias block makes it; no signal
xrep 0 vcm1 srep srep sg13_hv_pmos w=160u l=0.5u ng=16
irep vdda srep 35u
erep vcm1 0 vcmref srep 100
rsp vcm1 inp 1k
rsn vcm1 inn 1k
xpa inp inn outp outn vcm g1 g0 ib vdda 0 postamp
cwp outp 0 20f
cwn outn 0 20f

* LOAD
* C2 into the Gilbert lower pair stand-in, rst low
vcmd vcmd0 0 1.5
rcmd vcmd0 vcmd 1k
vrst rst 0 0
xc2 outp outn dp dn vcmd rst vdda 0 accouple
vgs gs 0 0.6
vgd gd 0 2.0
xgp gd dp gs 0 sg13_hv_nmos w=20u l=1u ng=2
xgn gd dn gs 0 sg13_hv_nmos w=20u l=1u ng=2
cwdp dp 0 50f
cwdn dn 0 50f
* The coupled nodes and the pseudo-resistors' middle nodes hang on about 1e-13 S, so the operating
* point fails; switches to vcmd hold them in it and open 0.1 ns into the run.
vaid aid 0 pwl(0 1 0.1n 0)
.model aidswitch sw vt=0.5 vh=0.1 ron=1meg roff=1e30
saidp dp vcmd aid 0 aidswitch
saidn dn vcmd aid 0 aidswitch
saidmp xc2.midp vcmd aid 0 aidswitch
saidmn xc2.midn vcmd aid 0 aidswitch

* KICK
* The ladders feed the output common mode back to the OTA gates in phase, and at 15 and 25 dB
* that path alone is unstable (the CM loop broken at the sense resistors starts at -180 deg).
* From its operating point, both outputs are held at ground (rail 0) or VDDA (rail 1) through 100 Ohm
* from 10 to 20 us, then let go.
vctl ctl 0 pwl(0 0 10u 0 10.01u 1 20u 1 20.01u 0)
.model kick sw vt=0.5 vh=0.1 ron=100 roff=1e12
skp outp rail ctl 0 kick
skn outn rail ctl 0 kick
vrail rail 0 {rail * vdd}
.option method=gear

.control
tran 10n 70u
let ocm = (v(outp) + v(outn)) / 2
let before = 1e9
let held = 1e9
let back = 1e9
meas tran before avg ocm from=5u to=10u
meas tran held find ocm at=19.9u
meas tran back avg ocm from=60u to=70u
let tend = time[length(time) - 1]
if tend > 69.9u
  let held_mv = held * 1000
  let recover_mv = abs(back - before) * 1000
  echo "held_mv = $&held_mv"
  echo "recover_mv = $&recover_mv"
else
  echo "pa_kick: the run stopped early"
end
.endc
.end
