* the TIA's next stage as the chain has it: C1 into the post-amp at 35 dB
* The deck includes accouple and postamp; the subcircuit also holds the bias the post-amp takes
* from the bias block.

.subckt tiaload tp tn vdda vss
* WIRES
* the top's estimates: 20 fF from the TIA to C1, 50 fF on each coupled node
cwtp tp vss 20f
cwtn tn vss 20f
cwap ap vss 50f
cwan an vss 50f
cwpp pp vss 20f
cwpn pn vss 20f

* COUPLER
* rst low, as in normal operation
xc1 tp tn ap an vcm1 vss vdda vss accouple

* POST-AMP
* 35 dB; the gain code changes little the followers' gate load
xpa ap an pp pn vcmp vdda vss ib vdda vss postamp

* BIAS
* 10 uA sink, vcmp at 1.5 V through 1 kOhm, vcm1 from the bias block's replica follower
ib ib vss 10u
vcmp vcmps vss 1.5
rcmp vcmps vcmp 1k
xrep vcm1 vcm1 vcmp vcmp sg13_hv_pmos w=22.9u l=0.5u ng=2
irep vcm1 vss 5u

* OPERATING POINT
* With the reset open the coupled nodes and the pseudo-resistors' middle nodes hang on about
* 1e-13 S, which Newton cannot resolve; a 1e30 H choke to vcm1 holds their DC and is open in every
* sweep.
lhp ap vcm1 1e30
lhn an vcm1 1e30
lhmp xc1.midp vcm1 1e30
lhmn xc1.midn vcm1 1e30
.ends tiaload
