.subckt stepdet sensep sensen ib trip vdda vss
* BIAS
* 5 uA in from the bias sink, ten 2u/8u units of 0.5 uA
xpb ib ib vdda vdda sg13_hv_pmos w=20u l=8u ng=10
* LOW-PASS
* 1.51 MOhm rhigh a side into 4.7 pF across and the comparator gates:
* 18 us differential at tt, 11 us at ff_hot to 29 us at ss_cold
xrfp sensep fp vss rhigh w=0.5u l=127u b=3
xrfn sensen fn vss rhigh w=0.5u l=127u b=3
* two halves, plates crossed, so each node carries one bottom plate
xcf1 fp fn cap_cmim w=39.6u l=39.6u
xcf2 fn fp cap_cmim w=39.6u l=39.6u
* COMPARATOR HIGH
* trips at fp - fn = 0.5 uA x 30 kOhm rppd: 15 mV, 40 mV at the Gilbert input
* The sense difference is the Gilbert degeneration current times its rppd, so a reference
* current times rppd trips at one share of the tail current, which sets the compression,
* at every corner. A ratio of VDDA would not follow it.
* 1 uA tail
xth tailh ib vdda vdda sg13_hv_pmos w=4u l=8u ng=2
* input pair, 320 um2 each: 0.36 mV sigma between the two
* Each well is tied to its own source, so the threshold is the resistor's drop with no body factor.
xh1 ah fp tailh tailh sg13_hv_pmos w=40u l=8u ng=4
xrh tailh sh vss rppd w=1u l=115.8u
xh2 bh fn sh sh sg13_hv_pmos w=40u l=8u ng=4
* mirror load, long, in strong inversion: gm a third of the pair's
xh3 ah ah vss vss sg13_hv_nmos w=3u l=30u
xh4 bh ah vss vss sg13_hv_nmos w=3u l=30u
* gain stage at the load's current density: switches where bh is at ah
xh5 oh bh vss vss sg13_hv_nmos w=0.5u l=5u
* 0.5 uA, drawn only while tripped
xh6 oh ib vdda vdda sg13_hv_pmos w=2u l=8u
* COMPARATOR LOW
* the same with fp and fn exchanged
xtl taill ib vdda vdda sg13_hv_pmos w=4u l=8u ng=2
xl1 al fn taill taill sg13_hv_pmos w=40u l=8u ng=4
xrl taill sl vss rppd w=1u l=115.8u
xl2 bl fp sl sl sg13_hv_pmos w=40u l=8u ng=4
xl3 al al vss vss sg13_hv_nmos w=3u l=30u
xl4 bl al vss vss sg13_hv_nmos w=3u l=30u
xl5 ol bl vss vss sg13_hv_nmos w=0.5u l=5u
xl6 ol ib vdda vdda sg13_hv_pmos w=2u l=8u
* OUTPUT
* trip = nand(oh, ol)
xop1 trip oh vdda vdda sg13_hv_pmos w=1u l=0.5u
xop2 trip ol vdda vdda sg13_hv_pmos w=1u l=0.5u
xon1 trip oh nstack vss sg13_hv_nmos w=1u l=0.5u
xon2 nstack ol vss vss sg13_hv_nmos w=1u l=0.5u
.ends
