.subckt ofilt inp inn lop bw valid hold outp outn vcm ib vdda vss
* BIAS
* 10 uA in from the bias sink; every PMOS current is a 0.8u/2u unit per uA
xpb ib ib vdda vdda sg13_hv_pmos w=8u l=2u ng=2
* NMOS reference, 2.5 uA
xpn nbias ib vdda vdda sg13_hv_pmos w=2u l=2u
xnb nbias nbias vss vss sg13_hv_nmos w=2u l=4u

* INPUT RESISTORS
* 2.85 MOhm: 1% of the 27.7 kOhm pins lost
xrip inp resp vss rhigh w=0.5u l=87.5u b=9
xrin inn resn vss rhigh w=0.5u l=87.5u b=9
* open while the sample is taken, so that the hold gets the period before the edge and nothing
* of what arrives with it: integrating through the 0.5 us sample put 2 to 9% of a DC step on the
* edge into the held value. Ron near 10 kOhm, under 0.4% of the input resistor, in the gain.
xwpn resp samplebar sump vss sg13_hv_nmos w=1u l=0.45u
xwpp resp sample sump vdda sg13_hv_pmos w=1u l=0.45u
xwnn resn samplebar sumn vss sg13_hv_nmos w=1u l=0.45u
xwnp resn sample sumn vdda sg13_hv_pmos w=1u l=0.45u

* INTEGRATOR
* 1.68 pF, crossed: sump rises, intn falls
* gain 3.9 at 50 kHz over the 19.2 us that each period integrates (the period less the sample
* and the reset), less the 1% lost at the pins
xcip sump intn cap_cmim w=33.4u l=33.4u
xcin sumn intp cap_cmim w=33.4u l=33.4u
* reset across each capacitor
xrpn sump reset intn vss sg13_hv_nmos w=1u l=0.45u
xrpp sump resetbar intn vdda sg13_hv_pmos w=1u l=0.45u
xrnn sumn reset intp vss sg13_hv_nmos w=1u l=0.45u
xrnp sumn resetbar intp vdda sg13_hv_pmos w=1u l=0.45u
* gate resistors: the loop bench injects across them; the gates draw no current
xrgp sump gatep vss rppd w=0.5u l=19u
xrgn sumn gaten vss rppd w=0.5u l=19u
* input pair, NMOS: works from vcm up to the Gilbert output CM
* split tail, 5 uA a side; 40 kOhm between the sources lowers gm to about 30 uS
xm1 firstp gatep sourcep vss sg13_hv_nmos w=10u l=1u
xm2 firstn gaten sourcen vss sg13_hv_nmos w=10u l=1u
xsp sourcep nbias vss vss sg13_hv_nmos w=4u l=4u ng=2
xsn sourcen nbias vss vss sg13_hv_nmos w=4u l=4u ng=2
xrd sourcep sourcen vss rppd w=0.5u l=78u
* first stage loads, all from the CMFB: 5.5 uA at balance against the 2 uA diode, sized so
* that the output CM sits within 15 mV of vcm at tt
* With no fixed part, nothing holds a first stage node up while the pair is off, so the
* reset state (input CM = output CM) has no second operating point with the outputs at vss.
xl1 firstp cmgate vdda vdda sg13_hv_pmos w=5.9u l=2u
xl2 firstn cmgate vdda vdda sg13_hv_pmos w=5.9u l=2u
* 0.5 uA down, so that the outputs rise at power-up
xq1 firstp nbias vss vss sg13_hv_nmos w=0.4u l=4u
xq2 firstn nbias vss vss sg13_hv_nmos w=0.4u l=4u
* second stage, 15 uA a side
xm5 intp firstp vdda vdda sg13_hv_pmos w=20u l=1u ng=2
xm6 intn firstn vdda vdda sg13_hv_pmos w=20u l=1u ng=2
xm7 intp nbias vss vss sg13_hv_nmos w=12u l=4u ng=6
xm8 intn nbias vss vss sg13_hv_nmos w=12u l=4u ng=6
* Miller, 1.5 pF with 16 kOhm: DM margin over 60 deg with the 4 pF hold capacitor on
xrzp firstp millerp vss rppd w=0.5u l=31u
xrzn firstn millern vss rppd w=0.5u l=31u
xccp millerp intp cap_cmim w=31.6u l=31.6u
xccn millern intn cap_cmim w=31.6u l=31.6u
* CMFB
* 1.1 MOhm sense, against about 0.7 MOhm at each output
xrsp intp cmsense vss rhigh w=0.5u l=84u b=3
xrsn intn cmsense vss rhigh w=0.5u l=84u b=3
* 100 fF across each: the sense node's pole (0.55 MOhm into its 60 fF) cancelled
xcmp intp cmsense cap_cmim w=8u l=8u
xcmn intn cmsense cap_cmim w=8u l=8u
* gate resistor: the loop bench injects across it; the gate draws no current
xrgc cmsense cmgatein vss rppd w=0.5u l=19u
xct cmtail nbias vss vss sg13_hv_nmos w=3.2u l=4u
* long pair: CM crossover near 1 MHz, under the sense node's pole
xc1 cmgate cmgatein cmtail vss sg13_hv_nmos w=1u l=8u
xc2 cmref vcm cmtail vss sg13_hv_nmos w=1u l=8u
xd1 cmgate cmgate vdda vdda sg13_hv_pmos w=2u l=2u
xd2 cmref cmref vdda vdda sg13_hv_pmos w=2u l=2u
* SAMPLING
* straight onto the hold capacitors
xshpn intp samplehold heldp vss sg13_hv_nmos w=2u l=0.45u
xshpp intp sampleholdbar heldp vdda sg13_hv_pmos w=4u l=0.45u
xshnn intn samplehold heldn vss sg13_hv_nmos w=2u l=0.45u
xshnp intn sampleholdbar heldn vdda sg13_hv_pmos w=4u l=0.45u
* onto the IIR capacitors
xsipn intp sampleiir iirp vss sg13_hv_nmos w=0.5u l=0.45u
xsipp intp sampleiirbar iirp vdda sg13_hv_pmos w=0.5u l=0.45u
xsinn intn sampleiir iirn vss sg13_hv_nmos w=0.5u l=0.45u
xsinp intn sampleiirbar iirn vdda sg13_hv_pmos w=0.5u l=0.45u
* share
xsspn iirp share heldp vss sg13_hv_nmos w=0.5u l=0.45u
xsspp iirp sharebar heldp vdda sg13_hv_pmos w=0.5u l=0.45u
xssnn iirn share heldn vss sg13_hv_nmos w=0.5u l=0.45u
xssnp iirn sharebar heldn vdda sg13_hv_pmos w=0.5u l=0.45u
* hold, 4.0 pF
xchp heldp vss cap_cmim w=51.6u l=51.6u
xchn heldn vss cap_cmim w=51.6u l=51.6u
* IIR, 60.5 fF with about 3 fF of switches: a = 1/64
xcsp iirp vss cap_cmim w=6.3u l=6.3u
xcsn iirn vss cap_cmim w=6.3u l=6.3u

* BUFFER
* a follower a side, PMOS input in its own well, 12 uA: 1.4 MHz into 10 pF
xbtp buftailp ib vdda vdda sg13_hv_pmos w=9.6u l=2u
xbtn buftailn ib vdda vdda sg13_hv_pmos w=9.6u l=2u
* gm 86 uS at 6 uA
xb1p mirrorp heldp buftailp buftailp sg13_hv_pmos w=40u l=1u ng=4
xb2p outp feedbackp buftailp buftailp sg13_hv_pmos w=40u l=1u ng=4
xb3p mirrorp mirrorp vss vss sg13_hv_nmos w=3u l=4u
xb4p outp mirrorp vss vss sg13_hv_nmos w=3u l=4u
xb1n mirrorn heldn buftailn buftailn sg13_hv_pmos w=40u l=1u ng=4
xb2n outn feedbackn buftailn buftailn sg13_hv_pmos w=40u l=1u ng=4
xb3n mirrorn mirrorn vss vss sg13_hv_nmos w=3u l=4u
xb4n outn mirrorn vss vss sg13_hv_nmos w=3u l=4u
* feedback through an always-on transmission gate, where the loop bench injects; the gate
* beyond draws no current. An rppd here stopped transients on 'timestep too small'.
xfpn outp vdda feedbackp vss sg13_hv_nmos w=1u l=0.45u
xfpp outp vss feedbackp vdda sg13_hv_pmos w=1u l=0.45u
xfnn outn vdda feedbackn vss sg13_hv_nmos w=1u l=0.45u
xfnp outn vss feedbackn vdda sg13_hv_pmos w=1u l=0.45u

* TIMING
* lop buffered
xt1p lopbar lop vdda vdda sg13_hv_pmos w=1u l=0.45u
xt1n lopbar lop vss vss sg13_hv_nmos w=0.5u l=0.45u
xt2p lopbuf lopbar vdda vdda sg13_hv_pmos w=1u l=0.45u
xt2n lopbuf lopbar vss vss sg13_hv_nmos w=0.5u l=0.45u
* first delay, sample, 0.5 us: 780 kOhm rppd into 1 pF
xrt1 lopbuf ramp1 vss rppd w=0.5u l=191u b=7
xct1 ramp1 vss cap_cmim w=25.8u l=25.8u
* short gates on the slow ramp: with 2 um gates (for less crowbar current) transients stopped on NaN
* iterates as this inverter crossed over (bench ofilt_op at reltol 1e-3, chain decks at tt 0.79 us
* after a rising LO edge); at 0.45 um they run through, for 3.2 uA more supply current at tt
xt3p delay1bar ramp1 vdda vdda sg13_hv_pmos w=1u l=0.45u
xt3n delay1bar ramp1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xt4p delay1 delay1bar vdda vdda sg13_hv_pmos w=1u l=0.45u
xt4n delay1 delay1bar vss vss sg13_hv_nmos w=0.5u l=0.45u
* weak inverter into 100 fF: the reset starts 20 ns after the sample has ended at tt
xt5p delay1late delay1 vdda vdda sg13_hv_pmos w=0.5u l=2u
xt5n delay1late delay1 vss vss sg13_hv_nmos w=0.3u l=10u
xct5 delay1late vss cap_cmim w=8u l=8u
* second delay, reset, 0.3 us: 470 kOhm into 1 pF
xrt2 delay1 ramp2 vss rppd w=0.5u l=114u b=7
xct2 ramp2 vss cap_cmim w=25.8u l=25.8u
* short gates on the slow ramp, as in the first delay
xt6p delay2bar ramp2 vdda vdda sg13_hv_pmos w=1u l=0.45u
xt6n delay2bar ramp2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xt7p delay2 delay2bar vdda vdda sg13_hv_pmos w=1u l=0.45u
xt7n delay2 delay2bar vss vss sg13_hv_nmos w=0.5u l=0.45u
* sample = lop and not delay1
xg1pa g1mid lopbar vdda vdda sg13_hv_pmos w=2u l=0.45u
xg1pb sample delay1 g1mid vdda sg13_hv_pmos w=2u l=0.45u
xg1na sample lopbar vss vss sg13_hv_nmos w=0.5u l=0.45u
xg1nb sample delay1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xg1bp samplebar sample vdda vdda sg13_hv_pmos w=1u l=0.45u
xg1bn samplebar sample vss vss sg13_hv_nmos w=0.5u l=0.45u
* reset pulse = delay1 and not delay2, from delay1late (its complement)
xg2pa g2mid delay1late vdda vdda sg13_hv_pmos w=2u l=0.45u
xg2pb resetpulse delay2 g2mid vdda sg13_hv_pmos w=2u l=0.45u
xg2na resetpulse delay1late vss vss sg13_hv_nmos w=0.5u l=0.45u
xg2nb resetpulse delay2 vss vss sg13_hv_nmos w=0.5u l=0.45u
* MODE
* direct = not (bw and valid), latched while lop is high so that a pin moving at the edge
* cannot split one dump
xm1pa directin bw vdda vdda sg13_hv_pmos w=1u l=0.45u
xm1pb directin valid vdda vdda sg13_hv_pmos w=1u l=0.45u
xm1na directin bw m1mid vss sg13_hv_nmos w=1u l=0.45u
xm1nb m1mid valid vss vss sg13_hv_nmos w=1u l=0.45u
* latch: open while lop is low
xlwn directin lopbar latch vss sg13_hv_nmos w=1u l=0.45u
xlwp directin lopbuf latch vdda sg13_hv_pmos w=1u l=0.45u
xli1p latchbar latch vdda vdda sg13_hv_pmos w=1u l=0.45u
xli1n latchbar latch vss vss sg13_hv_nmos w=0.5u l=0.45u
xli2p direct latchbar vdda vdda sg13_hv_pmos w=1u l=0.45u
xli2n direct latchbar vss vss sg13_hv_nmos w=0.5u l=0.45u
* keeper, on only while the write gate is off: W/L 0.5 against its 2.2 keeps the two from an
* equal fight at the edges, yet holds the node firmly; with a W/L of 0.15 the held state
* flipped in one time step of a transient as the sample ended.
xlkn direct lopbuf latch vss sg13_hv_nmos w=0.5u l=1u
xlkp direct lopbar latch vdda sg13_hv_pmos w=0.5u l=1u
* iir = not direct
xm2p iir direct vdda vdda sg13_hv_pmos w=1u l=0.45u
xm2n iir direct vss vss sg13_hv_nmos w=0.5u l=0.45u
* SWITCH DRIVES
* sampleholdbar = not (sample and direct)
xd1pa sampleholdbar sample vdda vdda sg13_hv_pmos w=1u l=0.45u
xd1pb sampleholdbar direct vdda vdda sg13_hv_pmos w=1u l=0.45u
xd1na sampleholdbar sample d1mid vss sg13_hv_nmos w=1u l=0.45u
xd1nb d1mid direct vss vss sg13_hv_nmos w=1u l=0.45u
xd2p samplehold sampleholdbar vdda vdda sg13_hv_pmos w=1u l=0.45u
xd2n samplehold sampleholdbar vss vss sg13_hv_nmos w=0.5u l=0.45u
* sampleiirbar = not (sample and iir)
xd3pa sampleiirbar sample vdda vdda sg13_hv_pmos w=1u l=0.45u
xd3pb sampleiirbar iir vdda vdda sg13_hv_pmos w=1u l=0.45u
xd3na sampleiirbar sample d3mid vss sg13_hv_nmos w=1u l=0.45u
xd3nb d3mid iir vss vss sg13_hv_nmos w=1u l=0.45u
xd4p sampleiir sampleiirbar vdda vdda sg13_hv_pmos w=1u l=0.45u
xd4n sampleiir sampleiirbar vss vss sg13_hv_nmos w=0.5u l=0.45u
* sharebar = not (resetpulse and iir)
xd5pa sharebar resetpulse vdda vdda sg13_hv_pmos w=1u l=0.45u
xd5pb sharebar iir vdda vdda sg13_hv_pmos w=1u l=0.45u
xd5na sharebar resetpulse d5mid vss sg13_hv_nmos w=1u l=0.45u
xd5nb d5mid iir vss vss sg13_hv_nmos w=1u l=0.45u
xd6p share sharebar vdda vdda sg13_hv_pmos w=1u l=0.45u
xd6n share sharebar vss vss sg13_hv_nmos w=0.5u l=0.45u
* resetbar = not (resetpulse or hold)
xd7pa d7mid resetpulse vdda vdda sg13_hv_pmos w=2u l=0.45u
xd7pb resetbar hold d7mid vdda sg13_hv_pmos w=2u l=0.45u
xd7na resetbar resetpulse vss vss sg13_hv_nmos w=0.5u l=0.45u
xd7nb resetbar hold vss vss sg13_hv_nmos w=0.5u l=0.45u
xd8p reset resetbar vdda vdda sg13_hv_pmos w=1u l=0.45u
xd8n reset resetbar vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends
