* the output filter on the receiver of bench/chain.inc, which together make the whole of hokpilot
* The instance and its pin wiring are those of netlist/hokpilot.sp (tests/test_netlists.py compares
* them). The deck may set .param bw (0 or 1), or bw_at, the time from which BW is high.
.param bw = 0
.param bw_at = 1
xflt OUTP OUTN lop BW VALID hold OFP OFN vcmp ib_flt VDDA 0 ofilt
cwofp OFP 0 20f
cwofn OFN 0 20f

* PINS
* BW rises over 2 ns at bw_at, as the other pins' sources do. A step with no rise time at a rising
* LO edge stopped bench steps at ff_cold, 35 dB on 'timestep too small' at that edge (doc/failures.md).
vbwr bwr 0 pwl(0 0 {bw_at} 0 {bw_at + 2n} 1)
bbw bws 0 v = v(VDDA) * (bw > 0.5 ? 1 : v(bwr))
rbw bws BW 1k
* 10 pF on each output pin, as on OUTP and OUTN
cofp OFP 0 10p
cofn OFN 0 10p

* SOLVER
* Each IIR update moves about 20 fC, and the default chgtol of 10 fC put the IIR's time constant out by
* 4% (bench ofilt_op).
.options chgtol=1e-16

* OPERATING POINT
* The hold and IIR capacitors hang on switches that are open with REF static, and gmin stepping found
* no operating point with them floating. Switches of the transient aid's kind (bench/tran_aid.inc)
* put them at vcmp in the operating point and open 0.1 ns into the run.
saidhp xflt.heldp vcmp aid 0 aidswitch
saidhn xflt.heldn vcmp aid 0 aidswitch
saidsp xflt.iirp vcmp aid 0 aidswitch
saidsn xflt.iirn vcmp aid 0 aidswitch
