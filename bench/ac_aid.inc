* operating-point aid for AC and noise decks
* With the reset open the coupled nodes and the pseudo-resistors' middle nodes hang on about
* 1e-13 S, so Newton fails and ngspice falls back to a transient operating point that leaves the
* POR timer empty. A choke from each to its reference pins it at DC and must stay open at the
* band's lower edge, which the pseudo-resistors set: 1e30 H is 6e24 Ohm at 1 uHz, against at most
* 1e15 Ohm of pseudo-resistance cold.
.param choke = 1e30
lc1p xchip.ap xchip.vcm1 {choke}
lc1n xchip.an xchip.vcm1 {choke}
lc2p xchip.dp xchip.vcmd {choke}
lc2n xchip.dn xchip.vcmd {choke}
lc1mp xchip.xc1.midp xchip.vcm1 {choke}
lc1mn xchip.xc1.midn xchip.vcm1 {choke}
lc2mp xchip.xc2.midp xchip.vcmd {choke}
lc2mn xchip.xc2.midn xchip.vcmd {choke}

* With REF static the release flip-flop's slave may settle either way in the operating point.
* 1 kOhm to ground sets it released; it carries no current once there.
rhold xchip.xbias.sa 0 1k

* With REF static the missing-REF timer runs out and its hold would keep the couplers in reset. 1 kOhm to ground keeps the timer's capacitor empty, as
* REF's edges keep it in use; the comparator then reads no lapse.
rlapse xchip.xbias.lapse 0 1k
* The step hold's last flip-flop may also settle either way with the clock static; its master is
* held only by a keeper, and 1 kOhm to ground sets it clear (tripheld low), with no current once there.
rtripheld xchip.xbias.tripheld_master 0 1k
