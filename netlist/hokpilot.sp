.include tia.sp
.include accouple.sp
.include postamp.sp
.include gilbert.sp
.include lodrv.sp
.include bias.sp
.include stepdet.sp
.include ofilt.sp

.subckt hokpilot VDDA VSS IIN REF G1 G0 SETTLE BW OUTP OUTN OFP OFN VALID
* the receiver up to OUTP and OUTN, with the step detector and VALID
xafe VDDA VSS IIN REF G1 G0 SETTLE OUTP OUTN VALID lop hold vcmp ib_flt hokpilot_afe
* the output filter on OUTP and OUTN
xflt OUTP OUTN lop BW VALID hold OFP OFN vcmp ib_flt VDDA VSS ofilt
* wire loads of the filter's own pins: 20 fF, as between the blocks below
cwofp OFP VSS 20f
cwofn OFN VSS 20f
.ends hokpilot

* RECEIVER UP TO OUTP AND OUTN
* Every bench that reads OUTP, OUTN or VALID alone holds this level with the output filter's input
* network as its load (bench/load.inc); the filter's own benches hold the whole of hokpilot. The four
* nets after VALID lead to the output filter.
.subckt hokpilot_afe VDDA VSS IIN REF G1 G0 SETTLE OUTP OUTN VALID lop hold vcmp ib_flt

* BIAS
* The release flip-flop is clocked by lop, so the REF pin drives one gate. Clocked from REF beside
* the LO driver, the chain stopped on 'timestep too small' at REF edges at ff_cold and ff_hot.
xbias lop SETTLE trip rst VALID hold ib_tia ib_pa ib_gil ib_det ib_flt vcmt vcm1 vcmp vcmd VDDA VSS bias

* SIGNAL PATH
xtia IIN tp tn vcmt ib_tia VDDA VSS tia
xc1 tp tn ap an vcm1 rst VDDA VSS accouple
xpa ap an pp pn vcmp G1 G0 ib_pa VDDA VSS postamp
xc2 pp pn dp dn vcmd rst VDDA VSS accouple
xgil dp dn lop lon OUTP OUTN sensep sensen ib_gil VDDA VSS gilbert

* LO
xlo REF lop lon VDDA VSS lodrv

* STEP DETECTOR
xdet sensep sensen ib_det trip VDDA VSS stepdet

* WIRE LOADS
* Estimates for the wiring between blocks not yet drawn: 50 fF on the coupled nodes, 20 fF
* elsewhere. IIN has none, since the drawn TIA holds all of that net.
cwref REF VSS 20f
cwap ap VSS 50f
cwan an VSS 50f
cwdp dp VSS 50f
cwdn dn VSS 50f
cwtp tp VSS 20f
cwtn tn VSS 20f
cwpp pp VSS 20f
cwpn pn VSS 20f
cwlop lop VSS 20f
cwlon lon VSS 20f
cwrst rst VSS 20f
cwibt ib_tia VSS 20f
cwibp ib_pa VSS 20f
cwibg ib_gil VSS 20f
cwvcmt vcmt VSS 20f
cwvcm1 vcm1 VSS 20f
cwvcmp vcmp VSS 20f
cwvcmd vcmd VSS 20f
cwoutp OUTP VSS 20f
cwoutn OUTN VSS 20f
cwsensep sensep VSS 20f
cwsensen sensen VSS 20f
cwtrip trip VSS 20f
cwhold hold VSS 20f
cwvalid VALID VSS 20f
cwibd ib_det VSS 20f
cwibf ib_flt VSS 20f
.ends hokpilot_afe
