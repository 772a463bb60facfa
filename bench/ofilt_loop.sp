ofilt loop gains: integrator sampling onto the hold capacitors, buffer into 10 pF; integrator input CM range
.include netlist/ofilt.sp

* SUPPLIES AND BIAS
vdd vdda 0 {vdd}
iib ib 0 10u
* vcmp as the bias block makes it at the five corners, through its 100 kOhm and 2 pF
bvcm vcmref 0 v = {vdd} < 3.15 ? (temper > 0 ? 1.64 : 1.43) : ({vdd} > 3.45 ? (temper > 0 ? 1.63 : 1.39) : 1.51)
rvcm vcmref vcm 100k
cvcm vcm 0 2p

* INPUTS
* the Gilbert outputs: 27.7 kOhm and 10 pF at vdd - 0.7 V
vsrc src 0 {vdd - 0.7}
rsp src inp 27.7k
rsn src inn 27.7k
cip inp 0 10p
cin inn 0 10p

* STATE
* lop high with the first delay's ramp held at vss: the sample switches stay closed, the
* reset open; BW low, so the integrator drives the hold capacitors
vlop lop 0 {vdd}
vbw bw 0 0
vvalid valid 0 {vdd}
vhold hold 0 0
vramp xf.ramp1 0 0
xf inp inn lop bw valid hold outp outn vcm ib vdda 0 ofilt
clp outp 0 10p
cln outn 0 10p

* OPERATING-POINT AID
* The integrator has no DC feedback while it samples. A 1e30 H choke across each integrating
* capacitor holds its DC and is open in every AC sweep here; in series with it, vshift sets the
* integrator's input CM above its output CM, as the charge on those capacitors does late in a
* period, when the sample is taken. The IIR capacitors hang on their open switches.
.param shift = {vdd - 0.7 - 1.51}
.csparam supply = {vdd}
vshift shift 0 dc {shift}
eshp chokep xf.intn shift 0 1
eshn choken xf.intp shift 0 1
lchp chokep xf.sump 1e30
lchn choken xf.sumn 1e30
lsp xf.iirp vcm 1e30
lsn xf.iirn vcm 1e30
* Newton finds the operating point only from near it: every node of the block set. 1 TOhm
* from every node to ground lets it settle the stack nodes of the gates.
.option rshunt=1e12
.nodeset v(xf.intp)=1.5 v(xf.intn)=1.5
.nodeset v(xf.firstp)={vdd - 0.95} v(xf.firstn)={vdd - 0.95} v(xf.cmgate)={vdd - 1.1}
.nodeset v(xf.heldp)=1.5 v(xf.heldn)=1.5 v(outp)=1.5 v(outn)=1.5
.nodeset v(xf.lopbar)=0 v(xf.lopbuf)={vdd} v(xf.delay1bar)={vdd} v(xf.delay1)=0 v(xf.delay1late)={vdd}
.nodeset v(xf.ramp2)=0 v(xf.delay2bar)={vdd} v(xf.delay2)=0 v(xf.sample)={vdd} v(xf.resetpulse)=0
.nodeset v(xf.directin)={vdd} v(xf.latch)={vdd} v(xf.latchbar)=0 v(xf.direct)={vdd} v(xf.iir)=0
.nodeset v(xf.samplehold)={vdd} v(xf.sampleholdbar)=0 v(xf.sampleiir)=0 v(xf.sampleiirbar)={vdd}
.nodeset v(xf.share)=0 v(xf.sharebar)={vdd} v(xf.reset)=0 v(xf.resetbar)={vdd}

* LOOP PROBES
* Tian's method at two-terminal elements each loop passes whole, as bench/pa_loop.sp does:
* the gate resistors of the integrator's pair (DM) and of its CMFB pair (CM), and the
* buffers' feedback transmission gates (DM and CM). A current across an element equals a
* voltage in series with it; the element's conductance comes from the current-injection run
* at 1 kHz, where the gate beyond it draws no current. The integrator's loop gain is under
* one below a few Hz (its input resistors against the integrating capacitors), so the
* sweeps start at 1 kHz.
ivgp xf.sump xf.gatep dc 0 ac 0
ivgn xf.sumn xf.gaten dc 0 ac 0
iigp 0 xf.gatep dc 0 ac 0
iign 0 xf.gaten dc 0 ac 0
ivc xf.cmsense xf.cmgatein dc 0 ac 0
iic 0 xf.cmgatein dc 0 ac 0
ivfp outp xf.feedbackp dc 0 ac 0
ivfn outn xf.feedbackn dc 0 ac 0
iifp 0 xf.feedbackp dc 0 ac 0
iifn 0 xf.feedbackn dc 0 ac 0

.control
op
let icm_v = (v(xf.sump) + v(xf.sumn)) / 2
let ocm_v = (v(xf.intp) + v(xf.intn)) / 2

* INTEGRATOR DM: current across the gate resistors, then into the gates
alter @ivgp[acmag] = 1
alter @ivgn[acmag] = -1
ac dec 20 1k 1g
let vgate = (v(xf.gatep) - v(xf.gaten)) / 2
alter @ivgp[acmag] = 0
alter @ivgn[acmag] = 0
alter @iigp[acmag] = 1
alter @iign[acmag] = -1
ac dec 20 1k 1g
let drop = (v(xf.gatep) - v(xf.gaten)) / 2 - (v(xf.sump) - v(xf.sumn)) / 2
let g = 1 / real(drop[0])
let tv = (1 / g - ac1.vgate) / ac1.vgate
let iret = g * drop
let ti = iret / (1 - iret)
let L = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_int_dm.txt L
alter @iigp[acmag] = 0
alter @iign[acmag] = 0

* INTEGRATOR CM: current across the CMFB gate resistor, then into the gate
alter @ivc[acmag] = 1
ac dec 20 1k 1g
let vsense = v(xf.cmgatein)
alter @ivc[acmag] = 0
alter @iic[acmag] = 1
ac dec 20 1k 1g
let drop = v(xf.cmgatein) - v(xf.cmsense)
let g = 1 / real(drop[0])
let tv = (1 / g - ac3.vsense) / ac3.vsense
let iret = g * drop
let ti = iret / (1 - iret)
let L = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_int_cm.txt L
alter @iic[acmag] = 0

* BUFFER DM and CM: current across the feedback resistors, then into the gates
alter @ivfp[acmag] = 1
alter @ivfn[acmag] = -1
ac dec 20 1k 1g
let vgate = (v(xf.feedbackp) - v(xf.feedbackn)) / 2
alter @ivfn[acmag] = 1
ac dec 20 1k 1g
let vgatecm = (v(xf.feedbackp) + v(xf.feedbackn)) / 2
alter @ivfp[acmag] = 0
alter @ivfn[acmag] = 0
alter @iifp[acmag] = 1
alter @iifn[acmag] = -1
ac dec 20 1k 1g
let drop = (v(xf.feedbackp) - v(xf.feedbackn)) / 2 - (v(outp) - v(outn)) / 2
let g = 1 / real(drop[0])
let tv = (1 / g - ac5.vgate) / ac5.vgate
let iret = g * drop
let ti = iret / (1 - iret)
let L = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_buf_dm.txt L
alter @iifn[acmag] = 1
ac dec 20 1k 1g
let drop = (v(xf.feedbackp) + v(xf.feedbackn)) / 2 - (v(outp) + v(outn)) / 2
let g = 1 / real(drop[0])
let tv = (1 / g - ac6.vgatecm) / ac6.vgatecm
let iret = g * drop
let ti = iret / (1 - iret)
let L = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_buf_cm.txt L
alter @iifp[acmag] = 0
alter @iifn[acmag] = 0

* INPUT CM RANGE
* The integrator's input CM stepped by vshift from its output CM down by 0.4 V and up by
* vdd - 1.4 V, in DC sweeps without and with a 20 mV series offset at one gate (a current
* across its gate resistor). With its DC feedback the amplifier's output moves by the offset
* and its gates by the offset over the gain, 4 to 40 uV; reltol 1e-6 and vntol 1e-8 gave the
* same gains within 0.3%. Each sweep starts where the AC runs' operating point lies, and
* continues from point to point: fresh operating points elsewhere failed at ss_cold, and at
* 0.5 V down the sweep found no solution there.
alter @ivgp[acmag] = 0
alter @ivgn[acmag] = 0
let last = supply - 1.4
let step = 20m * ac2.g
set last = "$&last"
set step = "$&step"
dc vshift 0 -0.4 -0.05 ivgp 0 $step $step
let n = length(v(xf.sump)) / 2
set n = "$&n"
let icmall = (v(xf.sump) + v(xf.sumn)) / 2
let ocmall = (v(xf.intp) + v(xf.intn)) / 2
let outdm = v(xf.intp) - v(xf.intn)
let gatedm = v(xf.gatep) - v(xf.gaten)
let icms = icmall[0, $n - 1]
let ocms = ocmall[0, $n - 1]
let gains = abs((outdm[$n, 2 * $n - 1] - outdm[0, $n - 1]) / (gatedm[$n, 2 * $n - 1] - gatedm[0, $n - 1]))
set sweep = $curplot
setplot new
let icm = {$sweep}.icms
let ocm = {$sweep}.ocms
let gain = {$sweep}.gains
wrdata icm_down.txt icm ocm gain
dc vshift 0 $last 0.05 ivgp 0 $step $step
let n = length(v(xf.sump)) / 2
set n = "$&n"
let icmall = (v(xf.sump) + v(xf.sumn)) / 2
let ocmall = (v(xf.intp) + v(xf.intn)) / 2
let outdm = v(xf.intp) - v(xf.intn)
let gatedm = v(xf.gatep) - v(xf.gaten)
let icms = icmall[0, $n - 1]
let ocms = ocmall[0, $n - 1]
let gains = abs((outdm[$n, 2 * $n - 1] - outdm[0, $n - 1]) / (gatedm[$n, 2 * $n - 1] - gatedm[0, $n - 1]))
set sweep = $curplot
setplot new
let icm = {$sweep}.icms
let ocm = {$sweep}.ocms
let gain = {$sweep}.gains
wrdata icm_up.txt icm ocm gain
echo "int_icm_v = $&op1.icm_v"
echo "int_ocm_v = $&op1.ocm_v"
.endc
.end
