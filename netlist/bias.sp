.subckt bias ref settle rst ib_tia ib_pa ib_gil vcmt vcm1 vcmp vcmd vdda vss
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
* request = settle or busy
xr1pa rq1 settle vdda vdda sg13_hv_pmos w=4u l=0.5u
xr1pb requestn busy2 rq1 vdda sg13_hv_pmos w=4u l=0.5u
xr1na requestn settle vss vss sg13_hv_nmos w=1u l=0.5u
xr1nb requestn busy2 vss vss sg13_hv_nmos w=1u l=0.5u
xr2p request requestn vdda vdda sg13_hv_pmos w=2u l=0.5u
xr2n request requestn vss vss sg13_hv_nmos w=1u l=0.5u
* clock from ref
xc1p clkn ref vdda vdda sg13_hv_pmos w=2u l=0.5u
xc1n clkn ref vss vss sg13_hv_nmos w=1u l=0.5u
xc2p clk clkn vdda vdda sg13_hv_pmos w=2u l=0.5u
xc2n clk clkn vss vss sg13_hv_nmos w=1u l=0.5u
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
* keeper: W/L 0.15 against the write gate's 2
xm4n mf clk ma vss sg13_hv_nmos w=0.3u l=2u
xm4p mf clkn ma vdda sg13_hv_pmos w=0.3u l=2u
* slave: open while clk is high
xs1n mb clk sa vss sg13_hv_nmos w=1u l=0.5u
xs1p mb clkn sa vdda sg13_hv_pmos w=2u l=0.5u
xs2p q sa vdda vdda sg13_hv_pmos w=2u l=0.5u
xs2n q sa vss vss sg13_hv_nmos w=1u l=0.5u
xs3p sf q vdda vdda sg13_hv_pmos w=2u l=0.5u
xs3n sf q vss vss sg13_hv_nmos w=1u l=0.5u
* keeper
xs4n sf clkn sa vss sg13_hv_nmos w=0.3u l=2u
xs4p sf clk sa vdda sg13_hv_pmos w=0.3u l=2u
* rst = request or sf: rises at once, falls on a rising edge of ref (lop at the top)
xo1pa ro1 request vdda vdda sg13_hv_pmos w=4u l=0.5u
xo1pb rstn sf ro1 vdda sg13_hv_pmos w=4u l=0.5u
xo1na rstn request vss vss sg13_hv_nmos w=1u l=0.5u
xo1nb rstn sf vss vss sg13_hv_nmos w=1u l=0.5u
xo2p rst rstn vdda vdda sg13_hv_pmos w=8u l=0.5u
xo2n rst rstn vss vss sg13_hv_nmos w=4u l=0.5u
.ends
