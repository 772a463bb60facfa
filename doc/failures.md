# Design failures

Each failure met while building the blocks and the chain, with its cause and the fix that went in.
Runs are `signoff sim` at the corner named, on the schematic, unless a scratch run is stated.

## Gilbert and LO driver

- **False DC point in the LO driver.** An internal latch node of lodrv sat at 4.0 V with 319 uA into its
  supply at t = 0 (reltol 1e-4, scratch run at tt). Cause: gmin stepping on the cross-coupled NAND pair
  with the PSP models. Fix: every deck that holds lodrv sets `.nodeset` on lop low and lon high (REF is low
  at t = 0). Turning gmin stepping off cured tt but lost the operating point at mos_sf, 3.0 V, -40 C.
- **Time step too small on the Gilbert bias node** at 410 us, ss_cold, reltol 1e-4. Cause: numerical.
  Fix: `abstol=1e-14` in the Gilbert bench (a 10 ns maximum step also cured it).
- **An aborted transient still printed averages.** Measures whose window ran past the end returned 0.
  Fix: the block benches check the final time of the transient and print no figure when it is short.
- **LO overlap too short.** The first driver overlapped lop and lon for only 0.26 ns at vdd/2 (0.05 ns at
  3.0 V). Cause: the NAND's n-channel input switched while the other output was only near 1 V. Fix: a
  delayed feedback copy of each output with a weak, long pull-down, so the other side falls only once
  this output is near VDDA: 0.57 to 1.21 ns over the corners.
- **Zero-tone offset of about 2 mV sigma** in two mismatch samples. Cause: mismatch of 1 um-wide load
  resistors. Fix: 2 um-wide loads and a degeneration resistor of the same width, so the gain follows
  their ratio (-0.42 and +0.36 mV in two samples at tt).

## TIA and bias

- **TIA operating point 103 mV off** (77 mV differential shown as -26 mV) in the first TIA benches. Cause:
  the coupler stand-in node (2.8 pF into 100 fF) had no DC path, so the matrix was nearly singular and gmin
  stepping landed badly. Fix: 1 GOhm from that node to ground in the TIA benches, as the coupler's reset
  switch gives it a DC path in the chain.
- **Output CM 7.6 mV off** with default tolerances on the TIA's high-impedance nodes. Fix: `reltol=1e-6
  abstol=1e-15 vntol=1e-9` in the TIA's AC and noise benches.
- **TIA common-mode phase margin 9 deg at 16 MHz.** Cause: several poles between 1 and 10 MHz in the CMFB
  path; feedforward caps across the sense resistors made it worse. Fix: an RC dominant pole (1.2 MOhm rhigh,
  3 pF) at the sink gates: 71 to 76 deg over the corners.
- **Output CM 19 mV off at ss_hot.** Cause: the first-stage sink ratio was 6.5 where 6.1 was needed, and the
  CMFB pair's unused side sat at another drain voltage. Fix: re-ratioed sinks, a matched dummy diode, a
  wider CMFB pair.
- **Reference moved 2.6% between 3.0 and 3.6 V.** Cause: channel-length modulation in the plain
  constant-gm core. Fix: cascodes biased by resistor drops.
- **POR released at VDDA 1.4 V on the 1 ms ramp with the reference at 60%.** Cause: the start-up node cannot
  see a low supply. Fix: a supply detector that holds the POR timer empty until VDDA is 2.2 to 2.4 V.
- **Release flip-flop's slave flipped without a clock edge** at reltol 1e-4 and 100 ns steps. Cause: the
  simulator jumped to the latch's other stable state. Fix: feedback stages as strong as the forward path.
  This was later replaced by weak keepers (see Chain, release edge); bias_op and startup at every
  corner show no flip without a clock edge with the keepers.
- **Start-up pull-up wasted 1.1 uA.** Fix: its gate goes to vcmp, 0.2 uA once the core runs.
- **startup found no rst edge on the slow ramp.** Cause: rst stayed below half of the final VDDA while the
  supply ramped. Fix: rst is compared with half of the present VDDA.
- **Larger vcm1 and vcmd decoupling slowed the recovery after a reset** (generators of 10 to 100 kOhm).
  Fix: 5 pF instead of 10 pF.

## Coupler and post-amp

- **Coupled-node operating point fails in AC benches.** Newton fails and the coupled nodes end 0.1 to 0.3 V
  off their reference. Cause: with the reset switches open the nodes hang on about 1e-13 S beside the kit
  capacitor's 55 mOhm series resistor. Fix: a 1e30 H choke from each coupled node to its reference in AC
  benches only (open at every AC frequency).
- **Post-amp DM phase margin 20 deg at 15 dB.** Cause: the selected tap sees 160 kOhm into about 250 fF, a
  pole near 4 MHz against a 2 MHz crossover. Fix: 74 fF from each output to its 15 dB tap: 68 deg or more.
- **Post-amp CM phase margin 24 deg.** Cause: long, CMFB-controlled loads put a slow pole in the CM loop.
  Fix: fixed loads plus small CMFB-controlled ones: 66 deg or more.
- **Post-amp output CM 55 to 66 mV off.** Cause: a wrong mirror ratio, then a finger-width mismatch between
  1.33 um and 4 um devices. Fix: the right ratio and matched finger widths: about 10 mV.
- **Post-amp noise 45 nV/rtHz.** Cause: flicker of small NMOS loads and a low-gm input pair. Fix: long loads,
  a wider pair at 20 uA a side, wider switches: 34 nV/rtHz at tt.
- **Solver stuck at cold corners** with a NOR decoder. Cause: the NOR's inner node floated with both series
  PMOS off. Fix: a two-level switch tree driven by inverters, so no node floats.
- **Follower gm*Ri of 7** with a 40 um follower at 35 uA. Fix: 160 um (gm 0.56 mS, gm*Ri 11).

## Chain

- **Tone output 26 mV at tt instead of about 80 mV** (tone bench). Cause: in the pin drive, a B-source
  written as `{gain > 20 && gain < 30 ? 1 : 0} * v(VDDA)` evaluated to the bare 1, so G0 sat at 1 V and the
  post-amp ran at 15 dB. Fix: the pin levels are named parameters multiplied by v(VDDA): 83.1 mV.
- **Chain response of 175 Ohm rising with frequency in the band bench.** Cause: rst was high in the AC
  operating point, because the release flip-flop's slave holds a state and gmin stepping settled it high.
  Fix: the flip-flop samples the request's complement, so the all-low start of gmin stepping is the
  released state; ff_hot still settled high, so the AC benches also hold the slave node to ground through
  1 kOhm, which carries no current once there.
- **Band lower edge not found.** The couplers' high-pass is at 0.01 Hz at tt (7e-5 Hz at ss_cold), below
  the first sweep point of 1 Hz. Fix: the sweep starts at 1 uHz.
- **rst released one to six periods late in chain transients** (release at ss_cold: 124 us instead of
  60 us, which voided the release bench's tone-peak case). Cause: the pseudo-resistors' middle nodes made
  Newton fail, and ngspice's transient fallback for the operating point leaves the POR timer empty. Fix: a
  1e12 H choke from each middle node to its reference in decks that start from an operating point; the
  operating point then converges by gmin stepping. The power-up bench starts from zero and has none: the
  chokes moved its coupled nodes by 8 mV there.
- **'Timestep too small' at REF edges** in chain transients, first at ff_cold and ff_hot (lin at 20, 490
  and 620 us, release at 50 us), also in a tt mismatch sample, each naming a bias-core node (px1, kick)
  that itself did not move. Tighter tolerances, trtol 1, itl4 100 and shorter steps each cured some cases
  and not others. A reduced deck needed both the LO driver and the release flip-flop's clock inverter on
  the REF pin, so the flip-flop was moved to lop (the pin then drives one gate, and the release lines up
  with the quad's switching) and REF got the 20 fF wire estimate of an inter-block net. The next clean CI
  run failed four other cases (tone, supply and lin at ff_cold, release at ss_cold). Each of several
  unrelated changes cured a single case, so the failure is sensitive to every node of tiny capacitance
  (series-stack nodes in the LO driver's NANDs, cascode sources in the bias core). Fix: `cshunt=1e-15`
  in the chain decks, 1 fF from every node to ground as a floor for the wiring inside the blocks; all four
  cases then ran (tone at ff_cold moved from 74.81 to 74.72 mV).
- **Coupled nodes 20.6 mV off after a 1 ms power-up at ff_hot** (row powerup_couple, limit 20 mV). Cause:
  the supply detector let the POR run once VDDA passed about 2.4 V, so the couplers were released at
  2.56 V while vcmd was still 20 mV below its final value, and C2 kept that common-mode error. Fix: 1 MOhm
  of rhigh in the detector's source raises its trip point by about 0.25 V; the couplers are then released
  near 2.9 V at ff_hot (1.2 mV) and 36 us after the ramp ends at ss_cold.
- **'Timestep too small' at the release edge naming xchip.xbias.px1.** A tone deck with a 2% shorter
  pilot period (19.608 us, SETTLE 1.75 periods in, tt) stopped there in a review of the chain; on the
  present tree that deck completes, but SETTLE at 1.1 periods of the 20 us period stopped the same way at
  40.0009 us. px1 is only node 1 of the matrix (reordering the instances moved the name to other nodes at
  the same step), and the whole solution was NaN. Cause: in the release flip-flop, clk lags clkn by one
  inverter, so the write gate and a clocked feedback gate of equal strength conduct together at every
  edge. At the release edge, the only edge where the slave flips, it resolved by regeneration inside one
  0.5 ns step, and the PSP iterates ran off (rst 38 V, sa 792 V, then NaN); ngspice retries from the
  failed iterate, so every smaller step failed too. Fix: the feedback gates are keepers, 0.3u/2u (W/L
  0.15 against the write gate's 2, about the same gate load on the clocks). In short transients up to
  the release edge over 25 SETTLE phases and both periods at tt, failures went from 5 of 50 to 0 of 50
  and the worst Newton iterate from 7.5e7 V to 36.7 V. A first try with 0.5u/4u keepers stopped the
  startup bench at tt on the 1 ms ramp. `make release-phases` records the tone bench with SETTLE at four
  other phases and the short period, at tt and ss_cold (doc/release_phases.md).

- **'Timestep too small' at rising REF edges in the clean-clone sign-off** (lin at ff_cold, 35 dB, at
  540 us; lin in mismatch sample 9 at tt at 620 us), after the extracted TIA and its operating-point
  .nodeset changed the runs' paths. The last accepted point was the edge's start and the next attempt
  was 5 ns long, a tenth of the deck's 50 ns maximum step, so the 2 ns edge was taken in one step and the
  LO driver's and flip-flop's PSP iterates ran to NaN. Cause: ngspice 45's pulse source finds its place
  in the period with floor(time / period); where the period's start rounds to just below a whole period
  it schedules no breakpoint for the end of the rise. Later ngspice sources treat a point on a period's
  first corner as that period's start. Fix: a second pulse source in bench/chain.inc, delayed by the
  rise time and loaded by a resistor only, which sets that breakpoint; both failing decks then ran
  (vin_top_mv 36.43 and 40.47, within 0.01% of the same decks with trtol=1). Newton still overshoots
  to tens of volts at every REF edge (seen with a scratch wrapper of the kit's model libraries), and the
  next clean-clone run stopped the same way inside the first REF edge (0.71 ns, mismatch sample 1 at tt),
  where the release flip-flop and its clock went to NaN within one 0.53 ns step. Fix: `trtol=1` in the
  chain decks, so the steps through the logic's edges are shorter. The first 100 us of the lin deck at
  tt, for 120 mismatch seeds (101 to 220), stopped in 5 runs at the default trtol and in none with
  trtol=1 (reltol=1e-4 instead stopped 2 of the first 40); the worst Newton iterate in the ff_cold deck
  fell from 95 V to 11.6 V. With the switches below, lin at ss_cold, 35 dB, went from 155 s to 171 s
  on one thread.
- **'Timestep too small' on vcm1 with trtol=1** (release at tt, 260.001 us, where a tone step meets a
  REF edge), with no device iterate out of range. Cause: the 1e12 H chokes of the operating-point aid.
  Once a step is cut short their L/h reaches 1e25 Ohm and the branch equations no longer converge; the
  same deck without them ran. Fix: the transient decks pin the middle nodes through switches that are
  closed in the operating point and open 0.1 ns into the run (bench/tran_aid.inc); the AC decks keep
  the chokes. Release at tt then reads 0.0001% as before, tone at tt 82.243 mV.

## TIA benches with their real load

- **Operating point lost with the TIA loaded by C1 and the post-amp** (tia_noise at ff_hot, tia_loop at
  ff_cold and ss_hot: gmin stepping, source stepping and the transient operating point all failed).
  Cause: vcm1 came from a replica follower closed through an ideal amplifier of gain 100, copied from the
  post-amp bench, and that loop with the 1e30 H chokes on the coupled nodes left Newton nowhere to start. Fix: vcm1 from the bias
  block's own replica (a diode-connected 22.9u/0.5u PMOS under vcmp with a 5 uA sink), which converges
  at every corner.

- **No operating point with the extracted TIA** in the TIA loop bench at ss, -40 C with fast resistors
  and capacitors (a corner crossing), and in the supply bench at ss_cold with VDDA at 3.6 V, where
  ngspice fell back to a transient operating point. Gmin and source stepping failed, though a power-up
  transient settles there (68.28 mV differential, 1.0034 V common mode). Fix: a .nodeset near the TIA's
  levels on its inputs and outputs in bench/tia_loop.sp and bench/chain.inc; the figures at the other
  corners are unchanged (supply at ss_cold 0.3498% with and 0.3516% without, tone at tt 82.243 mV).

- **Chain transients 2.3 times slower with the extracted TIA** (lin at ss_cold, 35 dB: 155 s on one
  thread against 67 s with the schematic TIA, the same 17,943 time points and 50,000 iterations). Cause:
  the 448 coupling capacitors of the extraction; a scratch copy without them ran in 71 s. KLU ran that
  lin deck in 66 s with readings equal within 15 ppm, but the tone deck at tt then lost its operating
  point (a singular matrix at a resistor's internal node), so the chain decks keep ngspice's default
  solver. The whole sign-off still fits CI's 30 minutes (787 s); the plan's 120 s for one chain
  transient is not met.

## TIA layout

- **Latch-up spacing (LU.a)** in the first DRC run: with well taps only at the row ends, parts of the
  40 um input row and of the tail device were more than 20 um from a tap. Fix: a tap at the centre of the
  input row, which keeps the array symmetric, and taps on either side of the tail device.
- **Vias too close (V1.a, V1.b, M1.b, M2.b)** where the tail device's drains and the input pair's sources
  dropped onto one track 0.08 to 0.4 um apart. Fix: a stub shares its neighbour's via.
- **The kit's via_stack PCell** stops with a TypeError when its via counts are strings, and its lone
  single-via pads are below the minimum metal area. Fix: integer counts, and 0.39 um pads drawn by the
  script for most vias.
- **Notches on M1.b and M3.b** after the second floorplan: a 0.3 um gate riser under a via pad, and two
  pads 0.46 um apart on a 0.3 um trunk. Fix: 0.4 um risers and trunks as wide as the pads.
- **DM loop margin 59.2 deg extracted against 68.7 deg on the schematic** (tia_loop, ss_cold). Cause: the
  first floorplan ran midn beside midp (13.4 fF), outp beside outn (15.6 fF) and cmgate beside midp only
  (8.5 fF, a differential signal into the CM loop), on long trunks round the rows. Deleting the extracted
  capacitors in scratch copies put 5 deg on the mid coupling and 4 deg on the outputs; a capacitor from
  midn to outn, the Miller side, cost 0.56 deg/fF. Fix: a new floorplan with the second stage beside the
  pair, midn and midp on single straight tracks with a shield between, the shunt resistors' heads on
  those tracks, and the loads side by side with vdda between their drains: 67.3 deg at ss_cold, 67.3 at
  ff_cold.
- **Sense track beside cmgate** cost 1.1 deg of CM margin (the CMFB input beside its output). Fix: a vss
  track between them. The longer sense net still costs 1 to 1.7 deg of CM margin at the cold corners
  (69.4 deg worst, ff_cold).
- **TIA loop measured through cancelled copies.** The loop bench broke each loop by cancelling the leaf's
  resistor with a copy of the schematic's; on the extracted TIA, whose feedback resistors are four
  stripes with their own capacitance, the copies no longer matched and the consistency check could not
  see it (58.8 deg against 59.2 deg with real probes, ss_cold, first floorplan). Fix: measure/tia_loop.py
  moves the feedback and filter resistors' ends onto probe nodes in whichever netlist is simulated, so
  the loops are broken by series sources.

## Chain decks at the crossings, and the set-up

- **No operating point for the whole chain at fs, -40 C** ('Transient op failed' in lin at 35 dB,
  `signoff sim corners/crossings.toml lin --corner fs_cold_3v6`, and the same at fs_cold_3v0). `make
  crossings` ran block benches only, so it never met this. The cause lies in the decks, not in the
  circuit: with a .nodeset on every node at the solution of the same deck, the operating point
  converges at once, and with no .nodeset at all fs_cold_3v0 converges but tt fails. ngspice first
  tries a plain Newton solve from the decks' nodesets, which fails at every corner tried (tt, ff_hot,
  fs -40 C); it then steps gmin from zero volts, and at fs -40 C that failed as well, although it
  converges when started directly. In op-only copies of lin at 35 dB and of the supply bench's 3.6 V
  start, the decks as they were failed 4 of 30 points over the fifteen corners of
  corners/crossings.toml, all at fs -40 C. Fix: `noopiter` in bench/tran_aid.inc, so the transient
  decks go straight to gmin stepping: 30 of 30. The AC decks stay as they were: with noopiter the band
  bench's operating point failed or came out wrong at 10 of its 15 corner and gain points, and without
  it all 15 converge. lin at 35 dB at fs_cold_3v6 then reads 0.1087% from its line and -102.12 dBc.
  doc/crossings.md has the chain at every corner.
- **'Timestep too small' at a falling REF edge, ff_cold, mismatch sample 6** (lin at 35 dB with ten
  samples, `make crossings`, at 470.001 us, naming xchip.xbias.px1), with all four drawn blocks
  extracted. Not mended; it stays in doc/crossings.md as a miss. The accepted points up to the edge
  are clean (REF 3.28 V at 470.0002 us, 2.57 V at 470.0006 us, every logic node at its rail); the next
  step failed, and so did every retry down to a step of 6e-20 s. In scratch copies of that deck run to
  480 us, reltol=1e-4 and KLU each carried it through and maxord=2 stopped the same way. One case
  proves no setting, and CI's ten samples run at tt, where all complete, so the decks keep their
  options. The 48 stress decks at ff_cold, ss_cold and fs_cold_3v6 all completed (doc/stress.md), and
  so did 24 earlier ones with only the TIA drawn (`python3 scripts/stress.py 8` before the three new
  layout keys); the deck reported to stop at the release edge at
  ff_cold was not recorded with its steps and could not be run again.
  Traced again on the receiver with the step detector, the VALID logic and the output filter: the
  deck that stopped, run again as it was recorded, still stops at 470.001 us. The bench on this
  receiver runs sample 6 to the end (err_pct 0.0836%, -62.90 dBc), and with the start check all ten
  samples at ff_cold complete (`signoff sim signoff/hokpilot.toml lin --corner ff_cold --at gain=35
  --samples 10`). The kit draws mismatch in netlist order, so this sample 6 is another draw, and the
  runs do not show the cause removed. In their accepted steps the Newton iterates of the missing-REF
  timer's restart path reach 20 to 28 V (once -63 V) about 4.2 us after each rising REF edge, and the
  LO driver's about 11.9 V at falling edges; that the old stop came from either was not shown. The
  cause stays unknown and the case stays in signoff/pending (ff_cold_sample6_cause).
- **No operating point in the coupler bench at ss, -40 C with fast resistors and capacitors** once the
  coupler was drawn (`make crossings`; the same Newton, gmin and source stepping failures as the chain
  at fs -40 C). Fix: `noopiter` in bench/coupler.sp; op-only copies give the same c1_gain and c2_gain to
  six digits with and without it at the fourteen other corners, and it converges there too.
- **THD at the Gilbert input moved from -93.5 to -86.2 dBc worst** (row thd, ff_hot at 25 dB) with the
  couplers, the Gilbert cell and the LO driver extracted; the limit is -50 dBc. The cause was not
  looked for.
- **The band's lower edge was never the chokes'.** bench/op_aid.inc said that its 1e12 H chokes on the
  pseudo-resistors' middle nodes set the band's lower edge at tt and the cold corners. They did not
  act at that value: ac_aid.inc, included after it, set the same parameter to 1e30, and ngspice keeps
  a parameter's last definition. A scratch copy of the band deck with the middle-node chokes really at
  1e12 H moves the edge at 15 dB from 0.0188 to 0.0314 Hz at tt and from 7.6e-5 to 4.7e-5 Hz at
  ss_cold. Fix: one AC aid (bench/ac_aid.inc) with one value, 1e30 H, whose comment gives the reason,
  and the band bench prints each coupler's own corner in place (output over input of C1 and of C2 in
  the chain) and the edge that the two make together. In scratch copies the edge at 15 dB is the same
  at 1e27, 1e30 and 1e33 H (tt, ss_cold, ff_cold). In `signoff run signoff/hokpilot.toml` the band's
  edge over the couplers' two-pole edge (`edge_over_couplers`) is 0.999 to 1.002 at 15 and 25 dB at
  every corner, and 0.971 to 0.988 at 35 dB, where the band's upper edge (273 kHz at ss_hot, the
  lowest ratio) already lowers the 50 kHz reading that the edge is taken from. Before the coupler was
  drawn, the merged aid gave the datasheet's earlier edges to the last digit (1.8773e-05 kHz at tt,
  0.003311 kHz at ff_hot, 15 dB), so the printed edge had always been the couplers'. The coupler bench's own C1 corner differs from
  C1's in place at the cold corners (9.1e-5 against 2.3e-5 Hz at ss_cold): that bench drives C1 from
  ideal sources into a post-amp with ideal bias. At tt and the hot corners they agree within 0.5%.
- **The README's two commands failed on a fresh machine**: `make test` on 'No module named pytest' and
  `make chain` at the model step on 'No module named scipy'. Only .ci/run made the virtual environment.
  Fix: the Makefile makes it from requirements.txt (with the klayout wheel where the machine's
  $PYTHON_EXE lacks klayout.db) and puts it first on the PATH for every Python step, the benches'
  measurement and model commands included; .ci/run calls the same targets.

## Couplers, Gilbert cell and LO driver layout

- **Thick-oxide spacing (TGO.e)** in a trial build of the Gilbert cell: each nmosHV PCell draws its own
  thick-oxide marker, and devices 1 um apart broke the 0.86 um rule (16 errors). Fix: one marker over
  each row, as in the TIA. The coupler needed the same over both device rows.
- **Quad gate contact against a source stub (Metal1 spacing)**: at l = 0.5 um the TIA's gate strap and
  a centred gate via come within 0.16 um of the source stub beside them (0.18 um needed), found in the
  floorplan before DRC. Fix: a strap 0.12 um past the contact and the gate via moved 0.11 um off the
  source.
- **LO coupled unequally into the Gilbert outputs** in the first extraction: lon to outp 0.467 fF
  against 0.197 fF to outn, because the LO track nearest the quad saw the outp track and ran unshielded
  to the cell's edge. Fix: a vss track on either side of the LO pair: 0.21 and 0.16 fF for lon, 0.20
  and 0.16 fF for lop.
- **Pair drains coupled unequally into the outputs** (drainn to outp 0.86 fF, to outn 0.38 fF) with all
  quad units facing one way, so output strips sat beside the other pair's source strips. Fix: the units
  alternate in direction: 0.41 and 0.38 fF for drainn, 0.40 and 0.38 fF for drainp.
- **Unequal LO crossings** in the first LO driver floorplan (0.72 and 0.68 ns at ff_cold, extracted):
  each feedback line kept one track across the cell, and lopdelay's ran beside both signal chains
  (4.98 fF against 4.53 fF). Fix: the two lines swap tracks at the centre: 5.2 to 5.3 fF each, both
  crossings 0.72 ns. The extracted delay nodes lengthen the overlap from 0.57 ns (schematic) to
  0.72 ns at ff_cold, the safe direction; the duty cycle did not move.
- **C2's transfer is lower with the coupler drawn**: 0.96315 to 0.96008 at ff_cold (coupler bench,
  row coupler_c2), from 6.6 fF to substrate on each drawn output node and 1.8 fF between the two top
  plates. The top level's 50 fF estimate on each coupled node is kept, since those nets run between
  blocks, so about 8 fF of the coupler's own output wiring is counted twice there, on the safe side.
- **The model's planted fault went uncaught once the Gilbert cell was drawn** (gilbert_rdeg_short: no
  item of spec:model_gilbert went from pass to fail). Cause: it shortened the degeneration resistor in
  the schematic only, and the benches now simulate the cell's extraction. Fix: the patch makes the same
  slip in the schematic and the layout, as a designer who entered the wrong length would, and the fault
  redraws the GDS; the patched copy passes LVS and DRC, so only the rows see it.
- **The Gilbert tail margin probed devices that an extraction renames.** bench gilbert_op read Vds and
  Vdsat of xs1 and xs2 through @ probes, which do not exist in an extracted netlist. Fix: Vds at the
  new sense ports and Vdsat from two bench sinks of the same size, whose gate and drain follow ib and
  the sense ports through controlled sources, so they load nothing. On the schematic both ways give
  315.22 mV at tt and 273.01 mV at ss_cold, point by point within 2e-12 mV.

## Model, SNR estimate and datasheet

- **A noise spectrum written from the wrong plot.** The model's post-amp deck ran three .noise analyses
  and wrote the second and third spectra from plots noise2 and noise3; the second write failed ('no such
  vector inoise_spectrum') and, once that was mended by guess, the third wrote the second's spectrum
  again without any error. Cause: each .noise leaves two plots, the spectrum and then the integrated
  noise, so the spectra are noise1, noise3 and noise5. Fix: the decks (model_post, snr) name those plots
  and say why; the model reads each file strictly.
- **A leaf simulated twice in a command bench.** A command that writes its own deck from a chain bench
  dropped only the deck's own netlist includes; bench/chain.inc includes netlist/hokpilot.sp, whose own
  includes brought the schematic leaves back beside signoff's cells (the extracted TIA among them).
  Fix: measure/common.py writes a deck's project includes out in place and drops every leaf that the
  configuration lists, as signoff does; the model, snr and TIA loop commands share it.
- **Tests that passed for any two small numbers.** pytest's approx has an absolute tolerance of 1e-12,
  so comparisons of noise densities in A/rtHz and of their squares held whatever the value; a planted
  weighting slip in the folding passed. Fix: the noise tests compare with no absolute tolerance.
- **wrdata's columns.** wrdata writes the scale before every vector, so two spectra make four columns.
  Fix: the snr deck writes its spectrum file with one scale column (wr_singlescale) and the readers take
  exactly the columns they expect.
- **The sweep record read nothing.** The first `make sweeps` ran every simulation but wrote a record of
  failed rows, because the model's sweep file began with a comment line that the strict column reader
  refused. Fix: the reader skips '#' lines where asked; the record was written again from the same run.
- **The post-amp's CM loop starts at -180 deg at 15 and 25 dB** (pa_loop at tt: loop gain -1962 and
  -8095 at 1 Hz, +55879 at 35 dB), seen in the datasheet's loop plot. Cause: with the CMFB broken at its
  sense resistors, the ladders carry the output CM back to the OTA gates in phase (14.9% of it at 15 dB,
  5.2% at 25 dB, 1.6% at 35 dB), and that path alone is unstable: a right-half-plane pole near 1 kHz.
  The closed loop is stable (one counter-clockwise encirclement of -1), and the margin at the crossing,
  66.1 deg worst, is read as before. measure/loop.py's comment had said such a loop would read no
  margin; it now says how it is read, with a test. A latch of the CM at a rail is what such a path could
  do at power-up, so bench pa_kick holds both outputs at ground or VDDA for 10 us and row pa_cm_recover
  checks that the CM comes back (it does, to 0 mV, at every gain at ss_cold).

## Step detector, output filter and VALID

- **A detector side that never tripped gave no figure.** With the detector's inputs crossed (the planted
  fault stepdet_inputs_crossed), the positive-going DC sweep at tt never tripped, the bench printed no
  threshold for that side, and the row had nothing to fail on. Fix: a whole sweep without a trip prints
  its end, 80 mV, as the threshold, since the threshold lies beyond it; the fault now fails row
  stepdet_thr_pos with 80 mV against at most 50 (bench stepdet, tt).
- **The step meant to stay under the threshold tripped the detector.** An 8 nA DC step at 35 dB with the
  band-top tone on (bench steps in a scratch run at tt) made VALID fall: the step's 33 mV at the Gilbert
  input plus about 7 mV of tone ripple through the detector's two-period low-pass reached the 40 mV
  threshold. Fix in the bench: the under-threshold step is 6 nA (25 mV at tt, 27 mV at ss_cold), which
  is what 'just under the threshold with a band-top tone' allows; the detector is unchanged.
- **Newton iterates at NaN in the bias block with its new logic.** bench bias_op stopped on 'timestep
  too small' near VDDA 0.7 V on its ramp and at REF and SETTLE edges, where ngspice's debug output showed
  NaN iterates. Fix: the bench floors every node with 10 fF (cshunt), takes the chain decks' trtol=1 and
  a 0.1 pA current tolerance; startup takes the same.
- **One 8 mm rppd stopped the solver.** The missing-REF timer's 4.2 MOhm was first one rppd instance;
  transients stopped on 'timestep too small' during supply ramps at that resistor's internal node. Fix:
  eight equal pieces in series (netlist/bias.sp), the same resistance.
- **A latch that flipped in one time step.** The output filter's mode latch, with its keeper at W/L 0.15,
  flipped as the sample ended in a transient of bench ofilt_op. Fix: a keeper of W/L 0.5 against the
  write gate's 2.2, on only while the write gate is off.
- **An rppd in the buffer's feedback stopped transients.** The loop bench's injection point in each
  output follower was first a small rppd; transients of ofilt_op stopped on 'timestep too small' there.
  Fix: an always-on transmission gate carries the feedback and the loop bench injects across it.
- **The chain's transient operating point failed with the output filter in it.** With REF static at t = 0
  the hold and IIR capacitors hang on open switches, and gmin stepping found no operating point (tone
  deck, tt). Fix: bench/tran_aid.inc puts them at vcmp through switches that open 0.1 ns into the run,
  like the pseudo-resistors' middle nodes.
- **The AC decks lost their operating point.** band, chain_noise and snr at tt: dynamic gmin, true gmin
  and source stepping all failed with the output filter's nodes at NaN, with 1e30 H chokes across the
  integrator capacitors and from the hold and IIR capacitors to vcmp, and with none; the filter alone
  with static inputs failed the same way, and converged in reset with resistors on the hold capacitors.
  Fix: bench/ac_aid.inc puts 1 GOhm across each integrator capacitor (1/500 of its admittance at
  50 kHz) and 1 MOhm from each hold and IIR capacitor to vcmp, and holds the missing-REF timer empty and
  the step hold clear with 1 kOhm each, so that REF's absence in an AC deck resets nothing. band at tt
  then ran at all three gains: 405, 1279 and 4036 kOhm at 50 kHz, upper edges 2332, 1072 and 337 kHz.
- **Chain transients stopped as the output filter's delays ran out.** With the filter in the chain,
  a tone deck at 25 dB with 50 nA pp from the start stopped at 60.79 us on 'timestep too small' with
  NaN iterates (ngspice's debug output), and the step decks at tt stopped at 60.79 and 80.79 us: each
  time 0.79 us after a rising LO edge, as the second delay's ramp crossed the inverter after it. Small
  changes of solver options (rshunt, gmin, pivtol, pivrel) moved the stop but did not cure it;
  reltol 1e-4 did, for 50% more run time. The filter's own bench at reltol 1e-3 stopped the same way
  at 70.43 us, as the first delay's inverter crossed over. Cause: the two inverters on the RC ramps had
  2 um gates, chosen for little crowbar current; PSP's iterates there ran off to NaN. Fix: 0.45 um gates
  (netlist/ofilt.sp). In scratch copies of the filter's bench at tt, the new filter runs through at
  reltol 1e-3 (gain 3.9193, IIR 62.75 periods); at the bench's reltol 1e-4 it reads gain 3.9185 and
  62.77 periods against 3.9191 and 62.74 with 2 um gates, and draws 3.2 uA more (87.2 against 84.0 uA).
  Both tone decks then ran through 200 us at reltol 1e-3 (81.181 mV at 25 dB, 251.99 mV at 35 dB).
- **THD at the Gilbert input fell to -49.7 dBc with the new bias block.** Row thd at ss_cold, 35 dB
  (bench lin, receiver up to OUTP and OUTN): -49.74 dBc against at most -50, where it had been better
  than -86 dBc. The residual after the fundamental was a 1.26 mV dip at the Gilbert input 0.2 us after
  each rising LO edge, in the post-amp output too, so it came from the front. Cause: with lapse under
  its limit the timer comparator's first stage starves, and its tail sink (1u/8u, gate on ngate) sits
  in deep triode with its whole channel under the gate. At each rising LO edge the restart pulse empties
  lapse in tens of ns, the tail moves, and that channel charge kicked ngate by 0.1 mV, which reached
  every mirror and, through the TIA's current, the tone. Scratch runs at ss_cold, 35 dB, band top:
  the comparator's sinks on an ideal copy of ngate gave -91.8 dBc; a separate diode-fed bias line for
  them did too but left the whole receiver without an operating point (gmin stepping folded near
  8e-8 S); 0.22 pF on the tail changed nothing (-49.76 dBc). Fix: the tail sink is 0.5u/2u, an eighth
  of the gate (0.5 uA instead of 0.25): -71.5 dBc, the dip 57 uV.
- **The VALID register stopped a block bench at ss_hot.** After the timer comparator's change, bench
  bias_valid at ss_hot stopped on 'timestep too small' at 545 us, a rising REF edge, at the master of
  the fourth VALID flip-flop; the other four corners ran. The flip-flops' keepers were 0.3u/2u (W/L
  0.15), the size at which the output filter's latch had flipped inside one time step. Fix: keepers of
  0.5u/1u (W/L 0.5, against the write gates' 2) in every flip-flop of the bias block: bench bias_valid
  then ran at all five corners (timer 52.27 to 77.31 us, VALID 5.0002 to 5.0004 periods).
- **A planted fault's build failed in CI.** The clean-clone sign-off run built the faults
  tia_cmfb_cap_short and gilbert_rdeg_short side by side, and the Gilbert cell's drawing stopped on
  'No such file or directory' for via_stack_code_pre.py in the temporary folder: the kit's PCell library writes that file in
  the temporary folder as it loads and removes it after, so one drawing removed the other's. The fault
  then read as not caught. Fix: the Makefile gives each drawing a temporary folder of its own (TMPDIR).
- **The filtered output kept part of a step that came with a rising LO edge.** Row step_up_filt (bench
  steps, +200 nA on a rising LO edge, BW low) read OFP - OFN 2.3% and 7.9% high at tt (15 and 35 dB), 2.9%
  and 9.2% at ss_cold, for the 0.2 period before the detector pulled VALID low. Cause: the integrator
  kept its input through the 0.5 us sample, so the dump at that edge held 0.5 us of the step on top of
  the period before it. Fix: a transmission gate in each input resistor's path, open while the sample
  is taken (netlist/ofilt.sp); the window is now the period less the sample and the reset (19.2 us at
  tt), and the integrating capacitors went from 1.72 to 1.68 pF to keep the gain: ofilt_op at tt 3.9076
  against 3.9185, IIR 62.98 periods, window closing 0.002 us after the edge. Scratch run of bench steps at
  tt and ss_cold, 35 dB: step_up_filt 0.34% and 0.34%.
- **Power-up at ss_cold on the 1 ms ramp stopped on 'timestep too small'** at 278 us (VDDA 0.83 V),
  naming xchip.xbias.px1, once the VALID and timer logic were in the bias block; rows powerup_release,
  powerup_couple and powerup_tone then had no figure there. The last accepted points (a scratch copy of
  the deck at ss_cold, saving every node) show the missing-REF timer's comparator turning hold over at
  that supply, its second stage moving at 2.5 V/us, with no node out of range; the bias core's nodes
  were smooth. Cause: numerical. The Newton iterates ran off inside one 50 ns step, and ngspice retries
  from the failed iterate. gmin 1e-11 and maxord 2 stopped at the same time point, reltol 1e-4 with
  10 fF on every node at 312 us and 1 TOhm on every node at 311.6 us. Fix: the power-up deck takes
  steps of at most 10 ns on the 1 ms ramp (bench/powerup.sp); scratch runs of the deck on the 1 ms ramp:
  ss_cold released 160 us before the check, couplers within 0.269 mV, tone 89.150 mV; tt 300 us,
  0.534 mV, 81.180 mV; ff_hot 400 us, 1.194 mV, 73.143 mV (about 15 minutes a run on one thread).
- **Two sign-off runs were killed for memory.** In the clean-clone sign-off run at 73e46f4 the power-up
  deck at tt on the 1 ms ramp and the step deck at tt, 15 dB, ended with exit -9 from the machine's
  out-of-memory killer, so their rows had no figure and the verdict was SIGNOFF FAIL. Cause: both decks
  kept every node of the whole receiver, about 5 GB of vectors a run at 10 ns steps, and eight such runs
  shared 24 GB with `make recovery` running beside the sign-off. Fix: both decks `save` only the nodes
  their measurements read (bench/powerup.sp, bench/steps.sp). The `make recovery` runs beside the sign-off
  at 73e46f4, at the lowest priority, got so little of the cores that signoff's per-run time-out ended 8
  of the 21. The clean-clone sign-off at e885dad, with the save lists and no `make recovery` beside it,
  gave every figure and ended SIGNOFF PASS.
- **The README's first command timed out in the model bench.** `make build chain` on a fresh clone
  with an empty HOME, at 7bff913 with `make recovery` running its eight simulations on the 8 cores,
  stopped with every model row "not measured": the model command had not finished after its 20
  minutes. Cause: at tt the command runs the blocks and then the whole receiver's tone transient for
  the comparison, which alone takes about 12 minutes on one thread; in the clean-clone CI at e885dad
  the command took 1004 s at tt, so a loaded machine pushes it past 20 minutes. Fix: the model bench
  is allowed 45 minutes (signoff/hokpilot.toml). The run time itself is left for the chain's run-time
  work (the model's block figures from a bench of the block simulations alone). The two commands then
  passed on a fresh clone at c8b0bc8 with an empty HOME and nothing else running (the model command
  956 s at tt; 200 tests).

## Start of the chain transients

- **rst released a period late in the step and power decks.** With the start check in every chain
  transient deck (bench/start.inc), bench steps at tt, 15 dB (cut to 4 periods) and bench power at tt
  printed no figure: SETTLE fell at 35 us, but rst fell at the rising LO edge at 60 us, not at 40 us.
  The same late release was behind the step deck's old note that its first release came at the third
  rising LO edge. Cause: the step-hold register (count1, count2, tripheld) has two states that hold
  while REF is static, empty and full, and the operating point with REF low took it full; the register
  then emptied over three falling LO edges and kept the reset request up to 50 us. A .nodeset to the
  empty state did not hold it. Fix: bench/tran_aid.inc holds the register's nodes empty through the
  operating point with .ic (released at the run's start), as a receiver whose REF has been running has
  it. The cut step deck then released at 40.0026 us.
- **rst fell with the POR, not at an LO edge, in the power-up deck on the 1 us ramp.** The start check
  stopped bench powerup at tt on the 1 us ramp: rst fell at 90.937 us, 2 ns after the POR ended and
  9 us before the next rising LO edge. Row powerup_release had read this early fall as 129.1 us before
  the check in the runs before. Cause: numerical. With steps of up to 50 ns the release flip-flop's
  slave, which holds through its weak keeper while the clock is low, lost its state inside the step
  that crossed the POR's end (sa fell from 3.3 V at 90.918 us with no clock edge). With steps of at
  most 10 ns the slave holds, and rst falls at 100.003 us, 0.8 ns after the LO edge (scratch runs of the
  deck cut to 125 us at tt; 2 ns steps stopped on 'timestep too small' at 0.33 us). Fix: the power-up
  deck takes steps of at most 10 ns on both ramps, as it already did on the 1 ms ramp.
- **The power-up deck on the 1 ms ramp ran past its time-out in CI.** In the clean-clone CI of the
  commit that added bench refret, the three power-up runs on the 1 ms ramp (tt, ss_cold, ff_hot) were
  stopped at signoff's default 30 minutes, with eight other simulations on the 8 cores (they had
  taken 1327 to 1386 s in the CI before, with fewer long decks beside them). Cause: the deck runs
  1.3 ms at steps of at most 10 ns, which it needs (above), and the CI now runs four more long decks
  (bench refret). Whether the deck itself also became slower since the CI before was not separated:
  run again beside eight CI simulations, each of its runs used about 37 minutes of processor time.
  Fix: the bench's time-out is 60 minutes. That run (`signoff sim signoff/hokpilot.toml powerup
  --corner tt,ss_cold,ff_hot --at ramp_us=1000 -j 3`) took 50.8 minutes and met the rows: release
  160 to 400 us before the check, coupled nodes within 1.194 mV, tone 73.14 to 89.15 mV.
- **CI ran past its time limit.** The clean-clone CI of the commit that added bench refret took
  11 853 s on 8 cores, and the CI that a submission must pass stops at 2 hours. Cause: the whole
  receiver's step, REF-return and filter transients (4460 to 5038 s, 3814 to 3957 s and 1733 to
  1846 s a run on one thread in that CI) and the 1 ms power-up ramp (over 30 minutes a run) took
  about 43 000 of the run's 77 000 processor seconds, on top of the locked rows' 25 chain transients
  of 470 to 710 s each. A step deck with the filter costs about 50 s a period against about 15 s
  without it (scratch runs: 8 periods of the 15 dB step deck at tt took 419 s with four runs on the
  machine; KLU took 342 s, its matrix load still 84% of the time, so the solver is not where the
  time goes). Fix: those rows moved to corners/recovery.toml, run by `make recovery` at every corner
  outside CI; the step deck no longer stops REF (bench refret does, at 15 dB with REF resuming high
  and BW high, as the step deck's stop did), so a 15 dB step deck runs 46 periods instead of 66.
- **'Timestep too small' where BW rises on a rising LO edge, bench steps at ff_cold, 35 dB.** In
  `make recovery` at 330f0c6 the step deck stopped at 600 us, the rising LO edge at which the deck
  raises BW, with the step down to 2e-21 s and the trouble at the internal node of the output
  filter's first delay resistor (xflt.xrt1). The same deck at 15 dB, at the other four corners and
  bench refret (BW rising on the edge at 40 periods) ran through. Cause: the bench drove BW from a
  B-source that stepped from 0 to VDDA with no rise time, at the same instant as the LO edge, where
  BW's latch closes; at ff_cold the solver found no step across the two. Copies of the failing deck
  run to 640 us passed 600 us both with BW rising half a period later and with BW rising over 2 ns
  at the edge (scratch runs at ff_cold). Fix: bench/filter.inc drives BW with a 2 ns edge at bw_at,
  as the benches drive REF, G1, G0 and SETTLE; decks that never raise BW (power, the model's
  comparison) see the same 0 V.
