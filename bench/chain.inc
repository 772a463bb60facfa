* the receiver up to OUTP and OUTN (hokpilot_afe) with its photodiode, pins and loads
* The deck provides node VDDA, node amp (tone in nA peak-to-peak), node sets and .param gain; it may
* set up to three DC photocurrent steps and two REF stops. It then includes either bench/load.inc, the
* output filter's input network alone, or bench/filter.inc, the output filter itself, which makes the
* whole of hokpilot.

.include netlist/hokpilot.sp

.param pilot_khz = 50
.param period = {1m / pilot_khz}
.param tone_hz = {pilot_khz * 1k}
.param ref_stop = 1
.param ref_start = 1

xchip VDDA 0 IIN REF G1 G0 SETTLE OUTP OUTN VALID lop hold vcmp ib_flt hokpilot_afe

* PHOTODIODE
* Noiseless current out of IIN: 1 uA plus the tone, whose amplitude node steps at zero crossings.
cpd IIN 0 4p
bpd IIN 0 i = 1u + 1n * v(dc) + 0.5n * v(amp) * sin(2 * pi * tone_hz * time)
* DC steps: to dc_a1 nA at dc_t1, dc_a2 at dc_t2, dc_a3 at dc_t3 (seconds, rising)
.param dc_t1 = 1 dc_t2 = 2 dc_t3 = 3 dc_a1 = 0 dc_a2 = 0 dc_a3 = 0
vdc dc 0 pwl(0 0 {dc_t1} 0 {dc_t1 + 1n} {dc_a1} {dc_t2} {dc_a1} {dc_t2 + 1n} {dc_a2} {dc_t3} {dc_a2}
+ {dc_t3 + 1n} {dc_a3})

* PINS
* Logic levels follow VDDA, as from a controller on the same supply. REF rises at t = 0 and is high
* while the photocurrent is above its mean. The deck's node sets is SETTLE as a 0 to 1 level.
* REF is stopped from ref_stop to ref_start and from ref_stop2 to ref_start2, held at ref_hold (0 low,
* 1 high). Each bound lies where REF already has the held level (low: a whole period; high: a quarter
* period into the high half), so stopping and resuming make no edge of their own.
.param ref_stop2 = 1
.param ref_start2 = 1
.param ref_hold = 0
vrefu refu 0 pulse(0 1 0 2n 2n {period / 2 - 2n} {period})
bref refs 0 v = v(VDDA) * ((time >= ref_stop && time < ref_start) || (time >= ref_stop2 && time < ref_start2)
+ ? ref_hold : v(refu))
rref refs REF 1k
* ngspice 45's pulse source can drop the breakpoint at the end of a rising edge when the period's
* start rounds to just below a whole period. The solver then steps 5 ns across the 2 ns edge and the
* Newton iterates of the LO driver and the release flip-flop run off to NaN ('timestep too small' at
* a rising REF edge). A copy delayed by the rise time, loaded by a resistor only, puts it back.
vedge edge 0 pulse(0 1 2n 2n 2n {period / 2 - 2n} {period})
redge edge 0 1k
.param g1_high = {gain > 30 ? 1 : 0}
.param g0_high = {gain > 20 && gain < 30 ? 1 : 0}
bg1 g1s 0 v = g1_high * v(VDDA)
rg1 g1s G1 1k
bg0 g0s 0 v = g0_high * v(VDDA)
rg0 g0s G0 1k
bset setd 0 v = v(VDDA) * v(sets)
rset setd SETTLE 1k

* SOLVER
* cshunt puts 1 fF from every node to ground, a floor for the wiring inside the blocks. Without it
* chain transients stopped on 'timestep too small' at LO edges now and then. trtol=1 takes shorter
* steps through the logic's edges, where the PSP models' Newton iterates overshoot to tens of volts:
* in 120 mismatch samples of the first 100 us at tt, 5 runs stopped at the default and none with it.
* abstol=1e-13: the bias block's own benches (bias_op, startup, bias_valid) stopped with NaN iterates
* at its logic's edges at the default current tolerance; its chain takes the same tolerance.
.options method=gear cshunt=1e-15 trtol=1 abstol=1e-13

* LATCHES
* REF is low at t = 0: the LO driver and the release flip-flop's slave start in their low states.
.nodeset v(lop)=0 v(xchip.lon)={vdd} v(xchip.xbias.sa)=0 v(xchip.xbias.q)={vdd}
* With the extracted TIA, gmin and source stepping found no operating point at ss_cold with VDDA at
* 3.6 V (bench supply); a start near the TIA's levels converges.
.nodeset v(IIN)=0.965 v(xchip.xtia.dummy)=0.965 v(xchip.tp)=1.035 v(xchip.tn)=0.965

* LOADS
* 10 pF on each output pin, as on OUTP and OUTN
coutp OUTP 0 10p
coutn OUTN 0 10p
cvalid VALID 0 10p
