bias levels, currents, VDDA step and rst release, from a transient
.include netlist/bias.sp
* Some Newton iterates turn to NaN (ngdebug shows it), and the run then stops on
* 'timestep too small': near VDDA 0.7 V on ramps, where the flip-flops' loops resolve, and at
* REF and SETTLE edges. 10 fF on every node (a floor for the wiring), trtol=1 as in the chain
* decks and a finer current tolerance keep the iterates in range.
.option method=gear reltol=1e-4 cshunt=1e-14 trtol=1 abstol=1e-13
.csparam half={vdd/2}
* VDDA: up in 1 us, settled levels at 200-240 us, settle pulse 260-272 us,
* then 3.6 V from 300 us and 3.0 V from 400 us
vdd vsupply 0 pwl 0 0 1u {vdd} 300u {vdd} 301u 3.6 400u 3.6 401u 3.0
* the block's own supply current
vbias vsupply vdda 0
* consumers: diode PMOS at ib_tia and ib_pa, diode NMOS at ib_gil
vmt mt ib_tia 0
xlt mt mt vsupply vsupply sg13_hv_pmos w=8u l=2u ng=2
vmp mp ib_pa 0
xlp mp mp vsupply vsupply sg13_hv_pmos w=8u l=2u ng=2
vmg ib_gil mg 0
xlg mg mg 0 0 sg13_hv_nmos w=20u l=1u ng=2
* diode PMOS at ib_det and ib_flt
xle ib_det ib_det vsupply vsupply sg13_hv_pmos w=4u l=2u ng=2
xlf ib_flt ib_flt vsupply vsupply sg13_hv_pmos w=8u l=2u ng=2
* ref at 50 kHz through 1 kOhm, rising at 5 us + n 20 us
vref refsrc 0 pulse(0 {vdd} 5u 2n 2n 9.998u 20u)
rref refsrc ref 1k
* settle released at 272 us, between the ref edges at 265 and 285 us
vset setsrc 0 pwl 0 0 260u 0 260.002u {vdd} 272u {vdd} 272.002u 0
rset setsrc settle 1k
vtrip trip 0 0
* couplers' reset switch gates and wire
crst rst 0 1p
* VALID pin, output filter's hold input
vvl valid vl 0
cvl vl 0 10p
chold hold 0 50f
xb ref settle trip rst valid hold ib_tia ib_pa ib_gil ib_det ib_flt vcmt vcm1 vcmp vcmd vdda 0 bias
.control
tran 10n 500u 0 100n uic
meas tran vcmt_v avg v(vcmt) from=200u to=240u
meas tran vcm1_v avg v(vcm1) from=200u to=240u
meas tran vcmp_v avg v(vcmp) from=200u to=240u
meas tran vcmd_v avg v(vcmd) from=200u to=240u
meas tran itia avg i(vmt) from=200u to=240u
meas tran ipa avg i(vmp) from=200u to=240u
meas tran igil avg i(vmg) from=200u to=240u
* VALID rises inside this window at some corners: its pin's charge is not the block's
let iblock = i(vbias) - i(vvl)
meas tran ibias avg iblock from=200u to=240u
meas tran rst_before find v(rst) at=250u
meas tran rst_held find v(rst) at=284.9u
meas tran t_edge when v(ref)=half rise=1 from=272u
meas tran t_fall when v(rst)=half fall=1 from=272u
meas tran vcmp_36 avg v(vcmp) from=380u to=400u
meas tran vcmp_30 avg v(vcmp) from=480u to=500u
meas tran vcmd_36 avg v(vcmd) from=380u to=400u
meas tran vcmd_30 avg v(vcmd) from=480u to=500u
let itia_ua = itia*1e6
let ipa_ua = ipa*1e6
let igil_ua = igil*1e6
let ibias_ua = ibias*1e6
let vcmp_shift_mv = (vcmp_30 - vcmp_36)*1e3
let vcmd_shift_mv = (vcmd_30 - vcmd_36)*1e3
let release_ns = (t_fall - t_edge)*1e9
print itia_ua ipa_ua igil_ua ibias_ua vcmp_shift_mv vcmd_shift_mv
* levels for the chain model
print vcmt_v vcm1_v vcmp_v vcmd_v
* rst low before the pulse, held high until the ref edge after release
if rst_before < 0.1 & rst_held > 2*half*0.9
  print release_ns
else
  echo "bias_op: rst not low before the settle pulse or not held until the ref edge"
end
.endc
.end
