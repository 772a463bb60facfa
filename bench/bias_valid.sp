bias VALID, step hold and missing-REF timer, from a supply ramp
.include netlist/bias.sp
* Some Newton iterates turn to NaN (ngdebug shows it), and the run then stops on
* 'timestep too small': near VDDA 0.7 V on ramps, where the flip-flops' loops resolve, and at
* REF and SETTLE edges. 10 fF on every node (a floor for the wiring), trtol=1 as in the chain
* decks and a finer current tolerance keep the iterates in range.
.option method=gear reltol=1e-4 cshunt=1e-14 trtol=1 abstol=1e-13
.csparam half={vdd/2}
.csparam period=20u
* VDDA up in 1 us; the POR is done by 150 us and VALID high by 250 us at every corner
vdd vsupply 0 pwl 0 0 1u {vdd}
* the block's own supply current
vbias vsupply vdda 0
* consumers: diode PMOS at ib_tia, ib_pa, ib_det and ib_flt, diode NMOS at ib_gil
xlt ib_tia ib_tia vsupply vsupply sg13_hv_pmos w=8u l=2u ng=2
xlp ib_pa ib_pa vsupply vsupply sg13_hv_pmos w=8u l=2u ng=2
xle ib_det ib_det vsupply vsupply sg13_hv_pmos w=4u l=2u ng=2
xlf ib_flt ib_flt vsupply vsupply sg13_hv_pmos w=8u l=2u ng=2
xlg ib_gil ib_gil 0 0 sg13_hv_nmos w=20u l=1u ng=2
* REF
* 50 kHz through 1 kOhm, rising at 5 us + n 20 us. It stops low after the edge at 605 us and
* returns at 745 us, then stops high after the edge at 885 us and falls again at 1015 us.
* run and force change only while the pulse holds still.
vrefu refu 0 pulse(0 1 5u 2n 2n 9.998u 20u)
vrun run 0 pwl 0 1 620u 1 620.002u 0 740u 0 740.002u 1
vforce force 0 pwl 0 0 890u 0 890.002u 1 1010u 1 1010.002u 0
bref refs 0 v = {vdd}*max(v(refu)*v(run), v(force))
rref refs ref 1k
* TRIP
* 3 us pulse ending 0.5 us before the falling edge at 415 us: the shortest hold
vtrips trips 0 pwl 0 0 411.5u 0 411.502u {vdd} 414.5u {vdd} 414.502u 0
rtrip trips trip 1k
vset settle 0 0
* couplers' reset switch gates and wire
crst rst 0 1p
* VALID pin, output filter's hold input
cvl valid 0 10p
chold hold 0 50f
xb ref settle trip rst valid hold ib_tia ib_pa ib_gil ib_det ib_flt vcmt vcm1 vcmp vcmd vdda 0 bias
.control
save v(ref) v(trip) v(rst) v(valid) v(hold)
tran 10n 1160u 0 100n uic
* a failed measure keeps its old value: start every one out of range
let t_trip = -1
let t_rst_rise = -1
let t_rst_fall = -1
let t_valid_fall = -1
let t_valid_rise = -1
let t_last_low = -1
let t_hold_low = -1
let t_return = -1
let t_valid_return = -1
let t_last_high = -1
let t_hold_high = -1
let t_valid_end = -1
let rst_before = 1e9
let valid_before = -1e9
let hold_before_low = 1e9
let hold_before_high = 1e9
meas tran rst_before find v(rst) at=400u
meas tran valid_before find v(valid) at=400u
meas tran t_trip when v(trip)=half rise=1 from=400u
meas tran t_rst_rise when v(rst)=half rise=1 from=400u
meas tran t_rst_fall when v(rst)=half fall=1 from=400u
meas tran t_valid_fall when v(valid)=half fall=1 from=400u
meas tran t_valid_rise when v(valid)=half rise=1 from=400u
* stopped low
meas tran hold_before_low max v(hold) from=400u to=605u
meas tran t_last_low when v(ref)=half rise=1 from=600u
meas tran t_hold_low when v(hold)=half rise=1 from=600u
meas tran t_return when v(ref)=half rise=1 from=700u
meas tran t_valid_return when v(valid)=half rise=1 from=740u
* stopped high
meas tran hold_before_high max v(hold) from=750u to=885u
meas tran t_last_high when v(ref)=half rise=1 from=880u
meas tran t_hold_high when v(hold)=half rise=1 from=880u
meas tran t_valid_end when v(valid)=half rise=1 from=1020u
* an aborted run still measures over what it has: check its end
let tend = time[length(time) - 1]
let ok = (tend gt 1159.9u) and (rst_before lt 0.1) and (valid_before gt 2*half*0.9)
let ok = ok and (hold_before_low lt 0.1) and (hold_before_high lt 0.1)
let ok = ok and (t_trip gt 0) and (t_rst_rise gt 0) and (t_rst_fall gt t_rst_rise)
let ok = ok and (t_valid_fall gt 0) and (t_valid_rise gt t_rst_fall)
let ok = ok and (t_last_low gt 0) and (t_last_low lt 610u) and (t_hold_low gt t_last_low)
let ok = ok and (t_return gt 740u) and (t_valid_return gt t_return)
let ok = ok and (t_last_high gt 0) and (t_last_high lt 890u) and (t_hold_high gt t_last_high)
let ok = ok and (t_valid_end gt 1020u)
if ok
  let timer_us = (t_hold_low - t_last_low)*1e6
  let timer_high_us = (t_hold_high - t_last_high)*1e6
  let valid_periods = (t_valid_rise - t_rst_fall)/period
  let trip_hold_periods = (t_rst_fall - t_rst_rise)/period
  let valid_fall_ns = (t_valid_fall - t_trip)*1e9
  let return_periods = (t_valid_return - t_return)/period
  echo "timer_us = $&timer_us"
  echo "timer_high_us = $&timer_high_us"
  echo "valid_periods = $&valid_periods"
  echo "trip_hold_periods = $&trip_hold_periods"
  echo "valid_fall_ns = $&valid_fall_ns"
  echo "return_periods = $&return_periods"
else
  echo "bias_valid: a measure failed or an event came out of order, no figures"
end
.endc
.end
