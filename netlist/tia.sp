.subckt tia iin outp outn vcm ib vdda vss
* BIAS
* 10 uA in from the bias sink
xpb ib ib vdda vdda sg13_hv_pmos w=8u l=2u ng=2
* tail 60 uA
xpt tail ib vdda vdda sg13_hv_pmos w=48u l=2u ng=12
* INPUT PAIR
* 4 x 25u/1u a side, source-tied well: 0.35 mS at 30 uA, large area for low flicker
xm1a midn iin tail tail sg13_hv_pmos w=25u l=1u ng=2
xm2a midp dummy tail tail sg13_hv_pmos w=25u l=1u ng=2
xm1b midn iin tail tail sg13_hv_pmos w=25u l=1u ng=2
xm2b midp dummy tail tail sg13_hv_pmos w=25u l=1u ng=2
xm1c midn iin tail tail sg13_hv_pmos w=25u l=1u ng=2
xm2c midp dummy tail tail sg13_hv_pmos w=25u l=1u ng=2
xm1d midn iin tail tail sg13_hv_pmos w=25u l=1u ng=2
xm2d midp dummy tail tail sg13_hv_pmos w=25u l=1u ng=2
* dummy input: 4 pF like the photodiode
xcd dummy vss cap_cmim w=51.6u l=51.6u
* sinks
* 6.1 x the CMFB diode: 31 uA, long for low gm and noise
xsn midn sinkgate vss vss sg13_hv_nmos w=12.2u l=4u ng=2
xsp midp sinkgate vss vss sg13_hv_nmos w=12.2u l=4u ng=2
* TRANSRESISTANCE STAGE
* 15 uA loads, about 14 uA in the amplifier
xln outn ib vdda vdda sg13_hv_pmos w=12u l=2u ng=3
xlp outp ib vdda vdda sg13_hv_pmos w=12u l=2u ng=3
* gain about 8
xan outn midn vss vss sg13_hv_nmos w=4u l=1u
xap outp midp vss vss sg13_hv_nmos w=4u l=1u
* 100 kOhm shunt feedback
xrtn outn midn vss rppd w=1u l=96u b=3
xrtp outp midp vss rppd w=1u l=96u b=3
* FEEDBACK
* 80 kOhm: 0.45 pA/rtHz each
xrfp outp iin vss rppd w=1u l=77u b=3
xrfn outn dummy vss rppd w=1u l=77u b=3
* CMFB
* 800 kOhm sense: light load on the outputs
xrsp outp sense vss rppd w=0.5u l=96u b=15
xrsn outn sense vss rppd w=0.5u l=96u b=15
* tail 10 uA
xpc cmtail ib vdda vdda sg13_hv_pmos w=8u l=2u ng=2
xc1 cmgate sense cmtail cmtail sg13_hv_pmos w=20u l=1u ng=2
xc2 cmdump vcm cmtail cmtail sg13_hv_pmos w=20u l=1u ng=2
xmd cmgate cmgate vss vss sg13_hv_nmos w=2u l=4u
* same drain voltage as xmd: no systematic offset
xmdd cmdump cmdump vss vss sg13_hv_nmos w=2u l=4u
* 1.2 MOhm and 3 pF: dominant pole of the CM loop near 45 kHz
* rhigh because no DC current flows here and its noise is common mode
xrcf cmgate sinkgate vss rhigh w=0.5u l=93u b=3
xccf sinkgate vss cap_cmim w=44.7u l=44.7u
.ends
