couplers C1 and C2: transfer at 50 kHz into their loads, high-pass corners
.include netlist/accouple.sp
.include netlist/postamp.sp

vdd vdda 0 {vdd}
vrst rst 0 0

* C1
* driven like the TIA outputs, into the post-amp followers (35 dB)
vcmt vcmt 0 1.0
v1p s1p vcmt dc 0 ac 0.5
v1n s1n vcmt dc 0 ac -0.5
r1p s1p i1p 1k
r1n s1n i1n 1k
* vcm1 at its typical level
vcm1 vcm1s 0 0.85
rvcm1 vcm1s vcm1 1k
xc1 i1p i1n a1p a1n vcm1 rst vdda 0 accouple
cw1p a1p 0 50f
cw1n a1n 0 50f
ibpa ibpa 0 10u
vcmp vcmps 0 1.5
rvcmp vcmps vcmp 1k
vg1 g1s 0 {vdd}
vg0 g0s 0 0
rg1 g1s g1 1k
rg0 g0s g0 1k
xpa a1p a1n pp pn vcmp g1 g0 ibpa vdda 0 postamp
cwpp pp 0 20f
cwpn pn 0 20f

* C2
* driven like the post-amp outputs, into the Gilbert lower pair
* stand-in until the Gilbert cell lands: its lower device, source at 0.6 V
vcmo vcmo 0 1.5
v2p s2p vcmo dc 0 ac 0.5
v2n s2n vcmo dc 0 ac -0.5
r2p s2p i2p 1k
r2n s2n i2n 1k
vcmd vcmds 0 1.5
rvcmd vcmds vcmd 1k
xc2 i2p i2n d2p d2n vcmd rst vdda 0 accouple
cw2p d2p 0 50f
cw2n d2n 0 50f
vgs gs 0 0.6
vgd gd 0 2.0
xgp gd d2p gs 0 sg13_hv_nmos w=20u l=1u ng=2
xgn gd d2n gs 0 sg13_hv_nmos w=20u l=1u ng=2

* OPERATING POINT
* The coupled nodes and the pseudo-resistor midpoints hang on 1e-13 S at tt, 1e-15 S cold,
* which Newton cannot resolve beside the kit capacitor's 55 mOhm series resistor (18 S times the
* last bit of 1.5 V is a 4e-15 A error in every step). A 1e30 H choke to each vcm holds the
* DC where the reset leaves it and is open in the sweep: (2 pi f)^2 L C is 100 at 1 nHz
* and 1e11 at the lowest corner found (0.1 mHz, cold).
lh1p a1p vcm1 1e30
lh1n a1n vcm1 1e30
lh2p d2p vcmd 1e30
lh2n d2n vcmd 1e30
lh1mp xc1.midp vcm1 1e30
lh1mn xc1.midn vcm1 1e30
lh2mp xc2.midp vcmd 1e30
lh2mn xc2.midn vcmd 1e30

* With the extracted coupler, the plain Newton solve and the gmin stepping after it found no
* operating point at ss, -40 C with fast resistors and capacitors (a corner crossing); gmin stepping
* started directly converges there and gives the same figures at every other corner.
.options noopiter

.control
ac dec 10 1e-9 1e7
let t1 = mag((v(a1p) - v(a1n)) / (v(i1p) - v(i1n)))
let t2 = mag((v(d2p) - v(d2n)) / (v(i2p) - v(i2n)))
meas ac t1mid find t1 at=50k
meas ac t2mid find t2 at=50k
let n1 = t1 / t1mid
let n2 = t2 / t2mid
let hp1 = 0
let hp2 = 0
meas ac hp1 when n1=0.70710678 rise=1
meas ac hp2 when n2=0.70710678 rise=1
if hp1 > 0 & hp2 > 0
  echo "c1_gain = $&t1mid"
  echo "c2_gain = $&t2mid"
  echo "c1_hp_hz = $&hp1"
  echo "c2_hp_hz = $&hp2"
else
  echo "coupler: a corner is below the sweep, no figures"
end
.endc
.end
