.subckt gilbert inp inn lop lon outp outn sensep sensen ib vdda vss
* BIAS
* 10 uA in, 5 uA a 2u/2u finger
xmb ib ib vss vss sg13_hv_nmos w=4u l=2u ng=2
* tail sinks, 25 uA each
* Their drains are ports (sensep, sensen) for the step detector, which must load them lightly.
* Vds - Vdsat 0.27 V at ss_cold with the input CM at 1.5 V
xs1 sensep ib vss vss sg13_hv_nmos w=10u l=2u ng=5
xs2 sensen ib vss vss sg13_hv_nmos w=10u l=2u ng=5
* INPUT PAIR
* 25 uA each, gm 0.27 mS at tt
xm1 drainp inp sensep vss sg13_hv_nmos w=20u l=1u ng=2
xm2 drainn inn sensen vss sg13_hv_nmos w=20u l=1u ng=2
* degeneration
* 5.2 kOhm: average out 2.5x the input peak at tt
* same width as the loads, so the gain follows their ratio
* The tail is split, so no DC flows through it.
xrs sensep sensen vss rppd w=2u l=40u
* QUAD
* lop high steers the inp side into outn: non-inverting
xq1 outn lop drainp vss sg13_hv_nmos w=8u l=0.5u ng=2
xq2 outp lon drainp vss sg13_hv_nmos w=8u l=0.5u ng=2
xq3 outp lop drainn vss sg13_hv_nmos w=8u l=0.5u ng=2
xq4 outn lon drainn vss sg13_hv_nmos w=8u l=0.5u ng=2
* LOADS
* 27.7 kOhm: 0.69 V at 25 uA, output CM vdda - 0.7 V
* 2 um wide: their mismatch sets the zero-tone offset
xrp vdda outp vss rppd w=2u l=214u
xrn vdda outn vss rppd w=2u l=214u
.ends
