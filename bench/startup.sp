bias start-up from zero, VDDA ramp over ramp_us
.include netlist/bias.sp
* Some Newton iterates turn to NaN (ngdebug shows it), and the run then stops on
* 'timestep too small': near VDDA 0.7 V on ramps, where the flip-flops' loops resolve, and at
* REF and SETTLE edges. 10 fF on every node (a floor for the wiring), trtol=1 as in the chain
* decks and a finer current tolerance keep the iterates in range.
.option method=gear reltol=1e-4 cshunt=1e-14 trtol=1 abstol=1e-13
.csparam tstop={ramp_us*1u+300u}
.csparam ramp_end={ramp_us*1u}
vdd vdda 0 pwl 0 0 {ramp_us*1u} {vdd}
* consumers: diode PMOS at ib_tia and ib_pa, diode NMOS at ib_gil
xlt ib_tia ib_tia vdda vdda sg13_hv_pmos w=8u l=2u ng=2
vmeas meas ib_pa 0
xlp meas meas vdda vdda sg13_hv_pmos w=8u l=2u ng=2
xlg ib_gil ib_gil 0 0 sg13_hv_nmos w=20u l=1u ng=2
* diode PMOS at ib_det and ib_flt
xle ib_det ib_det vdda vdda sg13_hv_pmos w=4u l=2u ng=2
xlf ib_flt ib_flt vdda vdda sg13_hv_pmos w=8u l=2u ng=2
* ref at 50 kHz through 1 kOhm, settle low
vref refsrc 0 pulse(0 {vdd} 5u 2n 2n 9.998u 20u)
rref refsrc ref 1k
vset settle 0 0
vtrip trip 0 0
* VALID pin, output filter's hold input
cvl valid 0 10p
chold hold 0 50f
xb ref settle trip rst valid hold ib_tia ib_pa ib_gil ib_det ib_flt vcmt vcm1 vcmp vcmd vdda 0 bias
.control
tran 20n $&tstop 0 100n uic
let iref_ua = i(vmeas)*1e6
wrdata startup.txt iref_ua
* rst against half of the present VDDA: it may fall while VDDA still ramps
let rst_rel = v(rst) - v(vdda)/2
meas tran t_rst_fall when rst_rel=0 fall=last
meas tran rst_end find v(rst) at=$&tstop
let por_us = (t_rst_fall - ramp_end)*1e6
if rst_end < 0.1
  print por_us
else
  echo "startup: rst still high at the end"
end
.endc
.end
