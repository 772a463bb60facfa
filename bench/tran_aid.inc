* operating-point aid for transients that start from one
* The pseudo-resistors' middle nodes hang on about 1e-13 S, so Newton fails and ngspice falls back
* to a transient operating point that leaves the POR timer empty. A switch from each middle node to
* its reference is closed in the operating point and opens 0.1 ns into the run, with no current
* through it. The AC decks use chokes instead (ac_aid.inc); in a transient a 1e12 H choke's L/h
* reaches 1e25 Ohm once a step is cut short, and Newton could then not converge on vcm1 (release
* at tt, 260 us).
vaid aid 0 pwl(0 1 0.1n 0)
.model aidswitch sw vt=0.5 vh=0.1 ron=1meg roff=1e30
saidc1p xchip.xc1.midp xchip.vcm1 aid 0 aidswitch
saidc1n xchip.xc1.midn xchip.vcm1 aid 0 aidswitch
saidc2p xchip.xc2.midp xchip.vcmd aid 0 aidswitch
saidc2n xchip.xc2.midn xchip.vcmd aid 0 aidswitch

* noopiter goes straight to gmin stepping. A plain Newton solve from the chain's nodesets does not
* converge (tt, ff_hot and fs -40 C tried), and at fs -40 C the gmin stepping that follows it failed
* too, although it starts again from zero volts ('Transient op failed'). Started directly, gmin
* stepping converged at all fifteen sign-off and crossing corners. The AC decks converge the other
* way round, so this stays with the transient aid.
.options noopiter

* The step-hold register (two counting stages and tripheld) holds either empty or full while REF is
* static, and the operating point took it full (steps and power at tt): rst then waited for three
* falling LO edges to empty it and fell a period late, at the third rising edge instead of the
* second. A .nodeset did not hold it; .ic holds these nodes through the operating point only. A
* receiver whose REF has been running has the register empty.
.ic v(xchip.xbias.count1_master)=0 v(xchip.xbias.count1_slave)={vdd} v(xchip.xbias.count1)=0
.ic v(xchip.xbias.count2_master)=0 v(xchip.xbias.count2_slave)={vdd} v(xchip.xbias.count2)=0
.ic v(xchip.xbias.tripheld_master)=0 v(xchip.xbias.tripheld_slave)={vdd} v(xchip.xbias.tripheld)=0
