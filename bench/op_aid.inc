* operating-point aid for AC decks
* The pseudo-resistors' middle nodes hang on about 1e-13 S, so Newton fails and ngspice falls back
* to a transient operating point that leaves the POR timer empty (rst then falls one to six
* periods late). A choke to each reference pins them at DC: 1e12 H is 3e17 Ohm at 50 kHz, far above
* the pseudo-resistors. Below about 1 Hz it is not, so the band's lower edge at tt and the cold
* corners (0.02 Hz and less) reads the chokes as well; at ff_hot, the highest edge, it does not.
.param choke = 1e12
lc1mp xchip.xc1.midp xchip.vcm1 {choke}
lc1mn xchip.xc1.midn xchip.vcm1 {choke}
lc2mp xchip.xc2.midp xchip.vcmd {choke}
lc2mn xchip.xc2.midn xchip.vcmd {choke}
