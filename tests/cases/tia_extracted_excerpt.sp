* tia, in the form of an extraction: split devices, generated nets, continuation lines
.subckt tia iin outp outn vcm ib vdda vss
X8 dummy vss cap_cmim l=51.6u w=51.6u
X38 dummy net_164_76_8 vss rppd l=77u w=1u b=0
X47 net_86_57_79_16 net_164_76_8 vss rppd l=77u w=1u b=0
X49 outn net_86_57_79_16 vss rppd l=77u w=1u b=0
X83 outp net_164_81_52 vss rppd
+ l=77u w=1u b=0
X86 net_164_81_52 iin vss rppd l=77u w=1u b=0
X82 cmgate sinkgate vss rhigh l=93u w=0.5u b=3 ps=0.18u
X13 midn iin tail tail sg13_hv_pmos w=12.5u l=1u
Cw0 iin vss 4.2f
.ends tia
