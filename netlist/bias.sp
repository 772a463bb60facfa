.subckt bias ref settle trip rst valid hold ib_tia ib_pa ib_gil ib_det ib_flt vcmt vcm1 vcmp vcmd vdda vss
* REFERENCE
* constant-gm core, 10 uA a branch
* low-voltage cascodes: the drop across each 39 kOhm sets the mirror Vds, so VDDA moves nothing
xp1 px1 pgate vdda vdda sg13_hv_pmos w=10u l=4u
xp1c pgate pcas px1 vdda sg13_hv_pmos w=10u l=4u
* 39 kOhm: 0.4 V
xrp pgate pcas vss rppd w=1u l=150u
xp2 px2 pgate vdda vdda sg13_hv_pmos w=10u l=4u
xp2c ncas pcas px2 vdda sg13_hv_pmos w=10u l=4u
* 39 kOhm: 0.4 V
xrn ncas ngate vss rppd w=1u l=150u
xn1c ngate ncas nx1 vss sg13_hv_nmos w=10u l=2u
xn1 nx1 ngate vss vss sg13_hv_nmos w=10u l=2u
xn2c pcas ncas nx2 vss sg13_hv_nmos w=10u l=2u
* 4 x xn1
xn2a nx2 ngate nsrc vss sg13_hv_nmos w=10u l=2u
xn2b nx2 ngate nsrc vss sg13_hv_nmos w=10u l=2u
xn2c2 nx2 ngate nsrc vss sg13_hv_nmos w=10u l=2u
xn2d nx2 ngate nsrc vss sg13_hv_nmos w=10u l=2u
* 9.6 kOhm sets 10 uA
xrs nsrc vss vss rppd w=2u l=74u
* decoupling
xdp pgate vdda cap_cmim w=36u l=36u
xdn ngate vss cap_cmim w=36u l=36u
* START-UP
* pull-up, about 1 uA from zero, 0.2 uA once vcmp is up
xsu1 kick vcmp vdda vdda sg13_hv_pmos w=0.5u l=40u
* holds kick low once the core runs
xsu2 kick ngate vss vss sg13_hv_nmos w=4u l=1u
* pulls the PMOS gates down while kick is high
xsu3 pgate kick vss vss sg13_hv_nmos w=1u l=1u
* OUTPUTS
* 10 uA sinks, cascoded
xot ot ngate vss vss sg13_hv_nmos w=10u l=2u
xotc ib_tia ncas ot vss sg13_hv_nmos w=10u l=2u
xop op ngate vss vss sg13_hv_nmos w=10u l=2u
xopc ib_pa ncas op vss sg13_hv_nmos w=10u l=2u
xof of ngate vss vss sg13_hv_nmos w=10u l=2u
xofc ib_flt ncas of vss sg13_hv_nmos w=10u l=2u
* 5 uA sink, cascoded
xoe oe ngate vss vss sg13_hv_nmos w=5u l=2u
xoec ib_det ncas oe vss sg13_hv_nmos w=5u l=2u
* 10 uA source, cascoded
xog og pgate vdda vdda sg13_hv_pmos w=10u l=4u
xogc ib_gil pcas og vdda sg13_hv_pmos w=10u l=4u
* LEVELS
* 10 uA into vcmp: 5 uA down the divider, 5 uA to the follower replica
xlv lv pgate vdda vdda sg13_hv_pmos w=10u l=4u
xlvc vcmp pcas lv vdda sg13_hv_pmos w=10u l=4u
* 100 kOhm: vcmp 0.5 V above vcmt
xlvr vcmp vcmt vss rppd w=1u l=385u
* vcmt: one NMOS Vgs in strong inversion, about 1.0 V
xlvn vcmt vcmt vss vss sg13_hv_nmos w=1u l=2u
* post-amp follower replica: 5 uA in 22.9u, as 35 uA in 160u; well at the source
xrep vcm1 vcm1 vcmp vcmp sg13_hv_pmos w=22.9u l=0.5u ng=2
xreps vcm1 ngate vss vss sg13_hv_nmos w=5u l=2u
* vcmd: Gilbert lower device replica over 0.6 V for tail sink and margin
xld ld pgate vdda vdda sg13_hv_pmos w=5u l=4u
xldc vcmd pcas ld vdda sg13_hv_pmos w=5u l=4u
* 5 uA in 4u, as 25 uA in 20u
xlg vcmd vcmd vtail vss sg13_hv_nmos w=4u l=1u
* 120 kOhm: 0.6 V at 5 uA
xrtail vtail vss vss rppd w=1u l=460u
* decoupling
xdt vcmt vss cap_cmim w=36u l=36u
xdp1 vcmp vss cap_cmim w=36u l=36u
* 5 pF on vcm1 and vcmd for the couplers' reset charge
* A larger cap only slows the return: the generators are 10-100 kOhm.
xd1 vcm1 vss cap_cmim w=58u l=58u
xdd vcmd vss cap_cmim w=58u l=58u
* SUPPLY DETECT
* det rises once VDDA is about 1.1 V above vcmp (2.6-2.9 V), where every generator is in regulation
xvdp det vcmp dsrc dsrc sg13_hv_pmos w=2u l=4u
* 1 MOhm at 0.25 uA: trip 0.25 V higher
xrvd vdda dsrc vss rhigh w=0.5u l=385u
* 0.25 uA
xvdn det ngate vss vss sg13_hv_nmos w=1u l=8u
xvip detn det vdda vdda sg13_hv_pmos w=2u l=0.5u
xvin detn det vss vss sg13_hv_nmos w=1u l=0.5u
* POR
* 0.07 uA into 10 pF: about 90 us to the NMOS threshold
xtch timer pgate vdda vdda sg13_hv_pmos w=0.5u l=30u
xtcap timer vss cap_cmim w=82u l=82u
* held empty until the core runs and VDDA is up
xtdis timer kick vss vss sg13_hv_nmos w=1u l=1u
xtdis2 timer detn vss vss sg13_hv_nmos w=1u l=1u
* weak PMOS: trips near the NMOS threshold, not at VDDA/2
xtip busy timer vdda vdda sg13_hv_pmos w=0.5u l=10u
xtin busy timer vss vss sg13_hv_nmos w=2u l=1u
* LOGIC
* sharpen busy
xi1p done busy vdda vdda sg13_hv_pmos w=2u l=0.5u
xi1n done busy vss vss sg13_hv_nmos w=1u l=0.5u
xi2p busy2 done vdda vdda sg13_hv_pmos w=2u l=0.5u
xi2n busy2 done vss vss sg13_hv_nmos w=1u l=0.5u
* Multi-input gates are pass-gate selects into inverters, so that no node floats between two
* devices that are both off.
* request = settle or busy2 or tripheld or hold
xr1p settlen settle vdda vdda sg13_hv_pmos w=2u l=0.5u
xr1n settlen settle vss vss sg13_hv_nmos w=1u l=0.5u
* request1 = settle ? 1 : busy2
xr2n busy2 settlen request1 vss sg13_hv_nmos w=1u l=0.5u
xr2p busy2 settle request1 vdda sg13_hv_pmos w=2u l=0.5u
xr2h request1 settlen vdda vdda sg13_hv_pmos w=2u l=0.5u
* request2 = hold ? 1 : tripheld
xr3n tripheld holdn request2 vss sg13_hv_nmos w=1u l=0.5u
xr3p tripheld hold request2 vdda sg13_hv_pmos w=2u l=0.5u
xr3h request2 holdn vdda vdda sg13_hv_pmos w=2u l=0.5u
xr4p request1n request1 vdda vdda sg13_hv_pmos w=2u l=0.5u
xr4n request1n request1 vss vss sg13_hv_nmos w=1u l=0.5u
* request3 = request1 ? 1 : request2
xr5n request2 request1n request3 vss sg13_hv_nmos w=1u l=0.5u
xr5p request2 request1 request3 vdda sg13_hv_pmos w=2u l=0.5u
xr5h request3 request1n vdda vdda sg13_hv_pmos w=2u l=0.5u
xr6p requestn request3 vdda vdda sg13_hv_pmos w=2u l=0.5u
xr6n requestn request3 vss vss sg13_hv_nmos w=1u l=0.5u
xr7p request requestn vdda vdda sg13_hv_pmos w=2u l=0.5u
xr7n request requestn vss vss sg13_hv_nmos w=1u l=0.5u
* clock from ref
xc1p clkn ref vdda vdda sg13_hv_pmos w=2u l=0.5u
xc1n clkn ref vss vss sg13_hv_nmos w=1u l=0.5u
xc2p clk clkn vdda vdda sg13_hv_pmos w=2u l=0.5u
xc2n clk clkn vss vss sg13_hv_nmos w=1u l=0.5u
* clk2, clkn2 for the step hold, the timer and VALID, so that clk drives the release flip-flop alone
xc3p clk2 clkn vdda vdda sg13_hv_pmos w=2u l=0.5u
xc3n clk2 clkn vss vss sg13_hv_nmos w=1u l=0.5u
xc4p clkn2 clk2 vdda vdda sg13_hv_pmos w=2u l=0.5u
xc4n clkn2 clk2 vss vss sg13_hv_nmos w=1u l=0.5u
* D flip-flop on the rising edge of ref, static master-slave
* If ref stops, it keeps what it last sampled and rst stays there.
* The feedback gates are keepers, far weaker than the write gates. clk lags clkn by one
* inverter, so the write and the feedback conduct together at every edge. An equal fight
* made the slave flip regeneratively inside one time step at the release edge, and the
* solver's iterates ran off to hundreds of volts ('timestep too small').
* master: open while clk is low
* It samples requestn, so the slave's node sa holds the request itself and sa low is
* the released state. With a static clock the slave may still settle either way in an
* operating point, so AC benches hold sa low.
xm1n requestn clkn ma vss sg13_hv_nmos w=1u l=0.5u
xm1p requestn clk ma vdda sg13_hv_pmos w=2u l=0.5u
xm2p mb ma vdda vdda sg13_hv_pmos w=2u l=0.5u
xm2n mb ma vss vss sg13_hv_nmos w=1u l=0.5u
xm3p mf mb vdda vdda sg13_hv_pmos w=2u l=0.5u
xm3n mf mb vss vss sg13_hv_nmos w=1u l=0.5u
* keeper: W/L 0.5 against the write gate's 2
xm4n mf clk ma vss sg13_hv_nmos w=0.5u l=1u
xm4p mf clkn ma vdda sg13_hv_pmos w=0.5u l=1u
* slave: open while clk is high
xs1n mb clk sa vss sg13_hv_nmos w=1u l=0.5u
xs1p mb clkn sa vdda sg13_hv_pmos w=2u l=0.5u
xs2p q sa vdda vdda sg13_hv_pmos w=2u l=0.5u
xs2n q sa vss vss sg13_hv_nmos w=1u l=0.5u
xs3p sf q vdda vdda sg13_hv_pmos w=2u l=0.5u
xs3n sf q vss vss sg13_hv_nmos w=1u l=0.5u
* keeper
xs4n sf clkn sa vss sg13_hv_nmos w=0.5u l=1u
xs4p sf clk sa vdda sg13_hv_pmos w=0.5u l=1u
* rst = request or sf: rises at once, falls on a rising edge of ref (lop at the top)
* rstn = sf ? 0 : requestn
xo1n requestn q rstn vss sg13_hv_nmos w=2u l=0.5u
xo1p requestn sf rstn vdda sg13_hv_pmos w=4u l=0.5u
xo1z rstn sf vss vss sg13_hv_nmos w=2u l=0.5u
xo2p rst rstn vdda vdda sg13_hv_pmos w=8u l=0.5u
xo2n rst rstn vss vss sg13_hv_nmos w=4u l=0.5u
* STEP HOLD
xt1p tripn trip vdda vdda sg13_hv_pmos w=2u l=0.5u
xt1n tripn trip vss vss sg13_hv_nmos w=1u l=0.5u
* clock while tripheld is high: tclk = tripheld ? clk2 : 0
xt2p tripheldn tripheld vdda vdda sg13_hv_pmos w=2u l=0.5u
xt2n tripheldn tripheld vss vss sg13_hv_nmos w=1u l=0.5u
xt3n clk2 tripheld tclk vss sg13_hv_nmos w=1u l=0.5u
xt3p clk2 tripheldn tclk vdda sg13_hv_pmos w=2u l=0.5u
xt3z tclk tripheldn vss vss sg13_hv_nmos w=1u l=0.5u
xt4p tclkn tclk vdda vdda sg13_hv_pmos w=2u l=0.5u
xt4n tclkn tclk vss vss sg13_hv_nmos w=1u l=0.5u
* three flip-flops on falling edges, master and slave forced high while trip is high
* The first falling edge may come just after trip falls, so two whole periods have passed
* only at the third.
* keepers: W/L 0.5 against the write gate's 2. At 0.15 (0.3u/2u) bench bias_valid stopped on
* 'timestep too small' at ss_hot at a REF edge in the VALID register (ready4's master); at 0.5 it runs
* at every corner, as the output filter's latch did.
xcount1_m1n trip tclk count1_master vss sg13_hv_nmos w=1u l=0.5u
xcount1_m1p trip tclkn count1_master vdda sg13_hv_pmos w=2u l=0.5u
xcount1_m2p count1_mi count1_master vdda vdda sg13_hv_pmos w=2u l=0.5u
xcount1_m2n count1_mi count1_master vss vss sg13_hv_nmos w=1u l=0.5u
xcount1_m3n count1_mi tripn count1_masterb vss sg13_hv_nmos w=1u l=0.5u
xcount1_m3p count1_mi trip count1_masterb vdda sg13_hv_pmos w=2u l=0.5u
xcount1_m3z count1_masterb trip vss vss sg13_hv_nmos w=1u l=0.5u
xcount1_m4p count1_master count1_masterb vdda vdda sg13_hv_pmos w=0.5u l=1u
xcount1_m4n count1_master count1_masterb vss vss sg13_hv_nmos w=0.5u l=1u
xcount1_s1n count1_masterb tclkn count1_slave vss sg13_hv_nmos w=1u l=0.5u
xcount1_s1p count1_masterb tclk count1_slave vdda sg13_hv_pmos w=2u l=0.5u
xcount1_s2p count1_si count1_slave vdda vdda sg13_hv_pmos w=2u l=0.5u
xcount1_s2n count1_si count1_slave vss vss sg13_hv_nmos w=1u l=0.5u
xcount1_s3n count1_si tripn count1 vss sg13_hv_nmos w=1u l=0.5u
xcount1_s3p count1_si trip count1 vdda sg13_hv_pmos w=2u l=0.5u
xcount1_s3h count1 tripn vdda vdda sg13_hv_pmos w=2u l=0.5u
xcount1_s4p count1_slave count1 vdda vdda sg13_hv_pmos w=0.5u l=1u
xcount1_s4n count1_slave count1 vss vss sg13_hv_nmos w=0.5u l=1u
xcount2_m1n count1 tclk count2_master vss sg13_hv_nmos w=1u l=0.5u
xcount2_m1p count1 tclkn count2_master vdda sg13_hv_pmos w=2u l=0.5u
xcount2_m2p count2_mi count2_master vdda vdda sg13_hv_pmos w=2u l=0.5u
xcount2_m2n count2_mi count2_master vss vss sg13_hv_nmos w=1u l=0.5u
xcount2_m3n count2_mi tripn count2_masterb vss sg13_hv_nmos w=1u l=0.5u
xcount2_m3p count2_mi trip count2_masterb vdda sg13_hv_pmos w=2u l=0.5u
xcount2_m3z count2_masterb trip vss vss sg13_hv_nmos w=1u l=0.5u
xcount2_m4p count2_master count2_masterb vdda vdda sg13_hv_pmos w=0.5u l=1u
xcount2_m4n count2_master count2_masterb vss vss sg13_hv_nmos w=0.5u l=1u
xcount2_s1n count2_masterb tclkn count2_slave vss sg13_hv_nmos w=1u l=0.5u
xcount2_s1p count2_masterb tclk count2_slave vdda sg13_hv_pmos w=2u l=0.5u
xcount2_s2p count2_si count2_slave vdda vdda sg13_hv_pmos w=2u l=0.5u
xcount2_s2n count2_si count2_slave vss vss sg13_hv_nmos w=1u l=0.5u
xcount2_s3n count2_si tripn count2 vss sg13_hv_nmos w=1u l=0.5u
xcount2_s3p count2_si trip count2 vdda sg13_hv_pmos w=2u l=0.5u
xcount2_s3h count2 tripn vdda vdda sg13_hv_pmos w=2u l=0.5u
xcount2_s4p count2_slave count2 vdda vdda sg13_hv_pmos w=0.5u l=1u
xcount2_s4n count2_slave count2 vss vss sg13_hv_nmos w=0.5u l=1u
xtripheld_m1n count2 tclk tripheld_master vss sg13_hv_nmos w=1u l=0.5u
xtripheld_m1p count2 tclkn tripheld_master vdda sg13_hv_pmos w=2u l=0.5u
xtripheld_m2p tripheld_mi tripheld_master vdda vdda sg13_hv_pmos w=2u l=0.5u
xtripheld_m2n tripheld_mi tripheld_master vss vss sg13_hv_nmos w=1u l=0.5u
xtripheld_m3n tripheld_mi tripn tripheld_masterb vss sg13_hv_nmos w=1u l=0.5u
xtripheld_m3p tripheld_mi trip tripheld_masterb vdda sg13_hv_pmos w=2u l=0.5u
xtripheld_m3z tripheld_masterb trip vss vss sg13_hv_nmos w=1u l=0.5u
xtripheld_m4p tripheld_master tripheld_masterb vdda vdda sg13_hv_pmos w=0.5u l=1u
xtripheld_m4n tripheld_master tripheld_masterb vss vss sg13_hv_nmos w=0.5u l=1u
xtripheld_s1n tripheld_masterb tclkn tripheld_slave vss sg13_hv_nmos w=1u l=0.5u
xtripheld_s1p tripheld_masterb tclk tripheld_slave vdda sg13_hv_pmos w=2u l=0.5u
xtripheld_s2p tripheld_si tripheld_slave vdda vdda sg13_hv_pmos w=2u l=0.5u
xtripheld_s2n tripheld_si tripheld_slave vss vss sg13_hv_nmos w=1u l=0.5u
xtripheld_s3n tripheld_si tripn tripheld vss sg13_hv_nmos w=1u l=0.5u
xtripheld_s3p tripheld_si trip tripheld vdda sg13_hv_pmos w=2u l=0.5u
xtripheld_s3h tripheld tripn vdda vdda sg13_hv_pmos w=2u l=0.5u
xtripheld_s4p tripheld_slave tripheld vdda vdda sg13_hv_pmos w=0.5u l=1u
xtripheld_s4n tripheld_slave tripheld vss vss sg13_hv_nmos w=0.5u l=1u
* MISSING-REF TIMER
* restart pulse at each rising edge of ref: clk2 and not clk2 delayed
* About 5 us from the reference current. The RC alone spans 1.51:1 over the corners against the
* window's 1.5:1; this part spans less at the two corners that bound it, ss_hot and ff_cold.
* own mirror: the switched source kicks pulse_bias, not ngate
xq0n pulse_bias ngate vss vss sg13_hv_nmos w=1u l=8u
xq0p pulse_bias pulse_bias vdda vdda sg13_hv_pmos w=1u l=4u
xq0c pulse_bias vdda cap_cmim w=6u l=6u
* restart_delay: emptied while clk2 is low, 0.25 uA into 0.75 pF while clk2 is high
xq1z restart_delay clkn2 vss vss sg13_hv_nmos w=1u l=0.5u
xq1s qs pulse_bias vdda vdda sg13_hv_pmos w=1u l=4u
xq1p restart_delay clkn2 qs vdda sg13_hv_pmos w=2u l=0.5u
xq1c restart_delay vss cap_cmim w=22.4u l=22.4u
* long devices: the input edge is slow
xq2p restart_end restart_delay vdda vdda sg13_hv_pmos w=0.5u l=10u
xq2n restart_end restart_delay vss vss sg13_hv_nmos w=0.5u l=10u
xq3p restart_endn restart_end vdda vdda sg13_hv_pmos w=2u l=0.5u
xq3n restart_endn restart_end vss vss sg13_hv_nmos w=1u l=0.5u
xq5p restart_start restart_endn vdda vdda sg13_hv_pmos w=2u l=0.5u
xq5n restart_start restart_endn vss vss sg13_hv_nmos w=1u l=0.5u
* restart = clk2 ? restart_start : 0
xq4n restart_start clk2 restart vss sg13_hv_nmos w=1u l=0.5u
xq4p restart_start clkn2 restart vdda sg13_hv_pmos w=2u l=0.5u
xq4z restart clkn2 vss vss sg13_hv_nmos w=1u l=0.5u
* lapse: rppd into cap_cmim from VDDA, emptied by the restart pulse
* 4.2 MOhm into 10 pF: 3/4 of VDDA after RC ln 4, 58 us
* in eight pieces: one 8 mm instance stopped the solver ('timestep too small') in ramps
xla1 vdda lapse_r1 vss rppd w=0.5u l=505u b=1
xla2 lapse_r1 lapse_r2 vss rppd w=0.5u l=505u b=1
xla3 lapse_r2 lapse_r3 vss rppd w=0.5u l=505u b=1
xla4 lapse_r3 lapse_r4 vss rppd w=0.5u l=505u b=1
xla5 lapse_r4 lapse_r5 vss rppd w=0.5u l=505u b=1
xla6 lapse_r5 lapse_r6 vss rppd w=0.5u l=505u b=1
xla7 lapse_r6 lapse_r7 vss rppd w=0.5u l=505u b=1
xla8 lapse_r7 lapse vss rppd w=0.5u l=505u b=1
xlc lapse vss cap_cmim w=82u l=82u
* weak: the 5 us pulse empties 10 pF many times over
xle lapse restart vss vss sg13_hv_nmos w=1u l=1u
* limit: 3/4 of VDDA, four equal units
xlr1 vdda lapse_limit vss rhigh w=0.5u l=150u b=3
xlr2 lapse_limit divider2 vss rhigh w=0.5u l=150u b=3
xlr3 divider2 divider1 vss rhigh w=0.5u l=150u b=3
xlr4 divider1 vss vss rhigh w=0.5u l=150u b=3
* comparator: NMOS pair, PMOS mirror, 0.25 uA tail
xk1 lapse_mirror lapse lapse_tail vss sg13_hv_nmos w=2u l=2u
xk2 lapse_first lapse_limit lapse_tail vss sg13_hv_nmos w=2u l=2u
xk3 lapse_mirror lapse_mirror vdda vdda sg13_hv_pmos w=2u l=4u
xk4 lapse_first lapse_mirror vdda vdda sg13_hv_pmos w=2u l=4u
* 0.5 uA tail, on a short gate: with lapse under its limit the first stage starves and this sink
* sits in deep triode, its whole channel on ngate. The restart pulse empties lapse in tens of ns at
* each rising LO edge and moves that channel's charge; with 1u/8u (8 um2 of gate) the kick on ngate
* reached every mirror and, through the TIA's current, the tone: THD at the Gilbert input -49.7 dBc
* (lin at 35 dB, ss_cold). 1 um2 of gate takes an eighth of that charge.
xk5 lapse_tail ngate vss vss sg13_hv_nmos w=0.5u l=2u
* second stage, 0.25 uA
xk6 lapse_second lapse_first vdda vdda sg13_hv_pmos w=1u l=1u
xk7 lapse_second ngate vss vss sg13_hv_nmos w=1u l=8u
* hold = lapse above its limit
xk8p hold lapse_second vdda vdda sg13_hv_pmos w=2u l=0.5u
xk8n hold lapse_second vss vss sg13_hv_nmos w=1u l=0.5u
xk9p holdn hold vdda vdda sg13_hv_pmos w=2u l=0.5u
xk9n holdn hold vss vss sg13_hv_nmos w=1u l=0.5u
* VALID
* reset and resetn: rstn drives rst alone
xv1p reset rstn vdda vdda sg13_hv_pmos w=2u l=0.5u
xv1n reset rstn vss vss sg13_hv_nmos w=1u l=0.5u
xv2p resetn reset vdda vdda sg13_hv_pmos w=2u l=0.5u
xv2n resetn reset vss vss sg13_hv_nmos w=1u l=0.5u
* clock until ready5 is high: vclk = ready5 ? 1 : clk2
xv3n clk2 readyn vclk vss sg13_hv_nmos w=1u l=0.5u
xv3p clk2 ready5 vclk vdda sg13_hv_pmos w=2u l=0.5u
xv3h vclk readyn vdda vdda sg13_hv_pmos w=2u l=0.5u
xv4p vclkn vclk vdda vdda sg13_hv_pmos w=2u l=0.5u
xv4n vclkn vclk vss vss sg13_hv_nmos w=1u l=0.5u
* five flip-flops on rising edges, slaves forced low while rst is high
* The first samples resetn, not VDDA: resetn is still low at the edge that releases rst, so that
* edge shifts nothing in. rst spans a low phase of ref, so every master holds a zero by then.
xready1_m1n resetn vclkn ready1_master vss sg13_hv_nmos w=1u l=0.5u
xready1_m1p resetn vclk ready1_master vdda sg13_hv_pmos w=2u l=0.5u
xready1_m2p ready1_masterb ready1_master vdda vdda sg13_hv_pmos w=2u l=0.5u
xready1_m2n ready1_masterb ready1_master vss vss sg13_hv_nmos w=1u l=0.5u
xready1_m3p ready1_master ready1_masterb vdda vdda sg13_hv_pmos w=0.5u l=1u
xready1_m3n ready1_master ready1_masterb vss vss sg13_hv_nmos w=0.5u l=1u
xready1_s1n ready1_masterb vclk ready1_slave vss sg13_hv_nmos w=1u l=0.5u
xready1_s1p ready1_masterb vclkn ready1_slave vdda sg13_hv_pmos w=2u l=0.5u
xready1_s2p ready1_si ready1_slave vdda vdda sg13_hv_pmos w=2u l=0.5u
xready1_s2n ready1_si ready1_slave vss vss sg13_hv_nmos w=1u l=0.5u
xready1_s3n ready1_si resetn ready1 vss sg13_hv_nmos w=1u l=0.5u
xready1_s3p ready1_si reset ready1 vdda sg13_hv_pmos w=2u l=0.5u
xready1_s3z ready1 reset vss vss sg13_hv_nmos w=1u l=0.5u
xready1_s4p ready1_slave ready1 vdda vdda sg13_hv_pmos w=0.5u l=1u
xready1_s4n ready1_slave ready1 vss vss sg13_hv_nmos w=0.5u l=1u
xready2_m1n ready1 vclkn ready2_master vss sg13_hv_nmos w=1u l=0.5u
xready2_m1p ready1 vclk ready2_master vdda sg13_hv_pmos w=2u l=0.5u
xready2_m2p ready2_masterb ready2_master vdda vdda sg13_hv_pmos w=2u l=0.5u
xready2_m2n ready2_masterb ready2_master vss vss sg13_hv_nmos w=1u l=0.5u
xready2_m3p ready2_master ready2_masterb vdda vdda sg13_hv_pmos w=0.5u l=1u
xready2_m3n ready2_master ready2_masterb vss vss sg13_hv_nmos w=0.5u l=1u
xready2_s1n ready2_masterb vclk ready2_slave vss sg13_hv_nmos w=1u l=0.5u
xready2_s1p ready2_masterb vclkn ready2_slave vdda sg13_hv_pmos w=2u l=0.5u
xready2_s2p ready2_si ready2_slave vdda vdda sg13_hv_pmos w=2u l=0.5u
xready2_s2n ready2_si ready2_slave vss vss sg13_hv_nmos w=1u l=0.5u
xready2_s3n ready2_si resetn ready2 vss sg13_hv_nmos w=1u l=0.5u
xready2_s3p ready2_si reset ready2 vdda sg13_hv_pmos w=2u l=0.5u
xready2_s3z ready2 reset vss vss sg13_hv_nmos w=1u l=0.5u
xready2_s4p ready2_slave ready2 vdda vdda sg13_hv_pmos w=0.5u l=1u
xready2_s4n ready2_slave ready2 vss vss sg13_hv_nmos w=0.5u l=1u
xready3_m1n ready2 vclkn ready3_master vss sg13_hv_nmos w=1u l=0.5u
xready3_m1p ready2 vclk ready3_master vdda sg13_hv_pmos w=2u l=0.5u
xready3_m2p ready3_masterb ready3_master vdda vdda sg13_hv_pmos w=2u l=0.5u
xready3_m2n ready3_masterb ready3_master vss vss sg13_hv_nmos w=1u l=0.5u
xready3_m3p ready3_master ready3_masterb vdda vdda sg13_hv_pmos w=0.5u l=1u
xready3_m3n ready3_master ready3_masterb vss vss sg13_hv_nmos w=0.5u l=1u
xready3_s1n ready3_masterb vclk ready3_slave vss sg13_hv_nmos w=1u l=0.5u
xready3_s1p ready3_masterb vclkn ready3_slave vdda sg13_hv_pmos w=2u l=0.5u
xready3_s2p ready3_si ready3_slave vdda vdda sg13_hv_pmos w=2u l=0.5u
xready3_s2n ready3_si ready3_slave vss vss sg13_hv_nmos w=1u l=0.5u
xready3_s3n ready3_si resetn ready3 vss sg13_hv_nmos w=1u l=0.5u
xready3_s3p ready3_si reset ready3 vdda sg13_hv_pmos w=2u l=0.5u
xready3_s3z ready3 reset vss vss sg13_hv_nmos w=1u l=0.5u
xready3_s4p ready3_slave ready3 vdda vdda sg13_hv_pmos w=0.5u l=1u
xready3_s4n ready3_slave ready3 vss vss sg13_hv_nmos w=0.5u l=1u
xready4_m1n ready3 vclkn ready4_master vss sg13_hv_nmos w=1u l=0.5u
xready4_m1p ready3 vclk ready4_master vdda sg13_hv_pmos w=2u l=0.5u
xready4_m2p ready4_masterb ready4_master vdda vdda sg13_hv_pmos w=2u l=0.5u
xready4_m2n ready4_masterb ready4_master vss vss sg13_hv_nmos w=1u l=0.5u
xready4_m3p ready4_master ready4_masterb vdda vdda sg13_hv_pmos w=0.5u l=1u
xready4_m3n ready4_master ready4_masterb vss vss sg13_hv_nmos w=0.5u l=1u
xready4_s1n ready4_masterb vclk ready4_slave vss sg13_hv_nmos w=1u l=0.5u
xready4_s1p ready4_masterb vclkn ready4_slave vdda sg13_hv_pmos w=2u l=0.5u
xready4_s2p ready4_si ready4_slave vdda vdda sg13_hv_pmos w=2u l=0.5u
xready4_s2n ready4_si ready4_slave vss vss sg13_hv_nmos w=1u l=0.5u
xready4_s3n ready4_si resetn ready4 vss sg13_hv_nmos w=1u l=0.5u
xready4_s3p ready4_si reset ready4 vdda sg13_hv_pmos w=2u l=0.5u
xready4_s3z ready4 reset vss vss sg13_hv_nmos w=1u l=0.5u
xready4_s4p ready4_slave ready4 vdda vdda sg13_hv_pmos w=0.5u l=1u
xready4_s4n ready4_slave ready4 vss vss sg13_hv_nmos w=0.5u l=1u
xready5_m1n ready4 vclkn ready5_master vss sg13_hv_nmos w=1u l=0.5u
xready5_m1p ready4 vclk ready5_master vdda sg13_hv_pmos w=2u l=0.5u
xready5_m2p ready5_masterb ready5_master vdda vdda sg13_hv_pmos w=2u l=0.5u
xready5_m2n ready5_masterb ready5_master vss vss sg13_hv_nmos w=1u l=0.5u
xready5_m3p ready5_master ready5_masterb vdda vdda sg13_hv_pmos w=0.5u l=1u
xready5_m3n ready5_master ready5_masterb vss vss sg13_hv_nmos w=0.5u l=1u
xready5_s1n ready5_masterb vclk ready5_slave vss sg13_hv_nmos w=1u l=0.5u
xready5_s1p ready5_masterb vclkn ready5_slave vdda sg13_hv_pmos w=2u l=0.5u
xready5_s2p ready5_si ready5_slave vdda vdda sg13_hv_pmos w=2u l=0.5u
xready5_s2n ready5_si ready5_slave vss vss sg13_hv_nmos w=1u l=0.5u
xready5_s3n ready5_si resetn ready5 vss sg13_hv_nmos w=1u l=0.5u
xready5_s3p ready5_si reset ready5 vdda sg13_hv_pmos w=2u l=0.5u
xready5_s3z ready5 reset vss vss sg13_hv_nmos w=1u l=0.5u
xready5_s4p ready5_slave ready5 vdda vdda sg13_hv_pmos w=0.5u l=1u
xready5_s4n ready5_slave ready5 vss vss sg13_hv_nmos w=0.5u l=1u
* 10 pF pin
xv5p readyn ready5 vdda vdda sg13_hv_pmos w=4u l=0.5u
xv5n readyn ready5 vss vss sg13_hv_nmos w=2u l=0.5u
xv6p valid readyn vdda vdda sg13_hv_pmos w=16u l=0.5u
xv6n valid readyn vss vss sg13_hv_nmos w=8u l=0.5u
.ends
