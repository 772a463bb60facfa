Design review
=============

The plan was reviewed twice before and during the first cut, by reading only, and the landed chain
once more before its corners were closed (T1, T2) and when its loop gains were plotted for the
datasheet (T3). The chain as it stood at the end of the specification was reviewed again before the
couplers, the Gilbert cell and the LO driver were drawn (U1 to U4), and the plan for the drawn blocks,
step recovery and the output filter was reviewed by reading (B1 to B5). When step recovery and the
output filter were built, two more cases came up (V1, V2). Each case below is a fault
that was worked through the plan with numbers and held. The fix went into the plan or the circuit, and the
test or run named keeps it covered. Results of those runs are in the project notes titled Design review coverage.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - PMOS followers with their wells at VDDA gain only 0.70 to 0.83 into 20 kOhm, so every band reads
       1.5 to 3 dB low and the low corners fall under the tone row's 40 mV floor.
     - high
     - Followers in source-tied wells with gm*Ri >= 10; ladder scaled for the gain end to end; vcm1 from a
       replica follower.
     - Row pa_gain (pa_loop, each gain, every corner); rows tone_tt and tone.
   * - R2
     - A second 1.2 V supply and low-voltage logic contradict the one 3.0 to 3.6 V supply, so an integrator
       who wires only VDDA gets no LO and no gain select.
     - high
     - One supply, hv devices only, VDDA CMOS pins, gain decode in hv gates.
     - tests/test_netlists.py (kit devices only in every leaf, one supply pin at the top).
   * - R3
     - A single tail with DC through the degeneration leaves the Gilbert sink 0.1 V or less at 3.0 V,
       -40 C, and the compression at 39 mV fails lin in every band.
     - high
     - Split tail with the degeneration between the sinks; vcmd from a replica; compression budgeted at
       the cold tail current.
     - Row gilbert_tail (Vds - Vdsat >= 100 mV, every corner); row lin at ss_cold.
   * - R4
     - With SETTLE low at power-up C1's output is uncharged, the 73 mV TIA offset saturates the post-amp at
       35 dB, and the pseudo-resistors bleed it off in hours when cold.
     - high
     - A POR in bias holds both couplers' reset until the reference has settled plus 50 us.
     - Rows powerup_release, powerup_couple and powerup_tone (1 us and 1 ms ramps at tt, ss_cold, ff_hot).
   * - R5
     - Ratioed level shifters between a 1.08 V and a 3.6 V supply stick at skewed corners.
     - medium
     - Moot after R2: no level shifters.
     - Rows lo_overlap and lo_duty (every corner); ``make crossings`` at mos_sf and mos_fs, 3.0 and 3.6 V,
       -40 and 85 C (doc/crossings.md).
   * - R6
     - Coupling caps of 20x the gate pass only 0.77 (C1) and 0.87 (C2) into their real node.
     - medium
     - C1 and C2 >= 30x the whole node, 3.46 pF each.
     - Rows coupler_c1 and coupler_c2 (>= 0.95, every corner).
   * - R7
     - About 150 chain transients at an unmeasured 60 s each do not fit the 30-minute CI.
     - medium
     - Amplitude steps inside one transient, THD from the top step, about 40 chain transients.
     - One lin transient timed at ss_cold, and the CI time, both in the README.
   * - R8
     - Ri of 20 kOhm alone is 0.36 pA/rtHz at IIN, so the earlier total of 0.8 pA/rtHz and the quoted SNR
       were too optimistic.
     - medium
     - Noise re-budgeted: 0.93 pA/rtHz in all, C1's high-pass at 100 Hz or below.
     - Row chain_noise (TIA and post-amp shares at 35 dB, every corner); the snr stretch row once built.
   * - S1
     - SETTLE released at a tone peak with the tone on leaves the peak on C1, so the Gilbert input swings
       from 0 to twice the peak; at 200 nA and 15 dB the cubic compression adds about 2.4% of reading.
     - high
     - rst falls only at a rising LO edge, in phase with REF, where the in-phase tone crosses zero (a
       flip-flop in bias).
     - Row release_peak (tone on through SETTLE, SETTLE falling at a peak, every corner).
   * - S2
     - A settled chain sees VDDA fall from 3.6 to 3.0 V; a VDDA/2 post-amp CM would push both Gilbert
       inputs 0.3 V down through C2 and starve the tail sinks for hours when cold.
     - high
     - vcmp is made from the reference and kit devices, not from VDDA.
     - Row vcmp_supply (bias_op, every corner); row supply_step (VDDA stepped in the chain, cold corners).
   * - T1
     - The TIA benches loaded the TIA with a 2.8 pF stand-in into 100 fF, so its noise and loop margins
       were judged without the coupler's pseudo-resistors, the post-amp followers' gates and the wiring
       that the chain puts on its outputs.
     - medium
     - The benches load the TIA with its real next stage (bench/tia_load.inc): C1 as the accouple leaf
       into the post-amp at 35 dB, with the top's wire estimates and vcm1 from the bias block's replica.
     - Rows noise, tia_pm and tia_cm_pm (tia_noise and tia_loop, every corner, extracted TIA).
   * - T2
     - A tone deck with a 2% shorter pilot period stopped on 'timestep too small' at the release edge.
       The release flip-flop's write gate and its equally strong clocked feedback conduct together while
       clk lags clkn, so the slave flipped by regeneration inside one step and the Newton iterates ran
       off to NaN.
     - medium
     - Weak keepers (0.3u/2u) in the flip-flop's feedback.
     - ``make release-phases`` (tone bench with SETTLE at 1.1, 1.35, 1.6 and 1.9 periods and the short
       period, tt and ss_cold, doc/release_phases.md); rows release_peak and tone every corner.
   * - T3
     - With the CMFB loop broken at its sense resistors, the post-amp's ladders carry 14.9% (15 dB) and
       5.2% (25 dB) of the output CM back to the OTA gates in phase, and that path alone has a
       right-half-plane pole near 1 kHz: the measured CM loop starts at -180 deg. The closed loop is
       stable by Nyquist, but a CM driven to a rail, as at power-up, could latch there.
     - medium
     - None needed in the circuit: the CMFB's gain of 1962 at 15 dB dominates, and both outputs held at
       ground or at VDDA come back. The loop reader's comment says how such a loop is read, with a test.
     - Row pa_cm_recover (bench pa_kick, each gain, both rails, every corner); row pa_cm_pm;
       tests/test_loop.py.
   * - U1
     - The whole chain has no operating point at fs, 3.6 V, -40 C ('Transient op failed' in lin at
       35 dB), and ``make crossings`` ran block benches only, so it never saw this.
     - high
     - In the decks: the transient aid makes ngspice go straight to gmin stepping (noopiter), which
       converges at all fifteen corners; the AC decks keep the plain Newton solve first.
     - ``make crossings`` runs the tone bench and lin at 35 dB at every corner of
       corners/crossings.toml (doc/crossings.md).
   * - U2
     - A chain deck with other tone steps stopped on 'timestep too small' at the SETTLE release edge at
       ff_cold with the sign-off's deck options, so the release-edge mends were not shown to hold.
     - medium
     - Stress runs with random release phases and tone steps; see the record for what they found.
     - ``make stress``: 48 chain decks with seeded random release phases, gains and steps up to twice
       the band top, at ff_cold, ss_cold and fs_cold_3v6 (doc/stress.md).
   * - U3
     - The band bench's lower edge was said to be set by the operating-point chokes at tt and the cold
       corners, and the datasheet printed it as the chain's.
     - medium
     - The 1e12 H chokes never acted (a later file redefined their value to 1e30 H); one AC aid now
       holds one value, and the band bench prints each coupler's corner in place.
     - Row band_low and the band bench's ``edge_over_couplers`` at every corner and gain.
   * - U4
     - The README's two commands fail on a fresh machine ('No module named pytest', 'No module named
       scipy'); only .ci/run made the virtual environment.
     - medium
     - The Makefile makes the virtual environment from requirements.txt and runs every Python step
       from it; .ci/run calls the same targets.
     - ``make build chain`` and ``make test`` on a fresh clone with an empty HOME.
   * - B1
     - A detector that compares the instantaneous input difference trips only at its threshold plus the
       tone's amplitude, so a +200 nA step at 15 dB under a band-top tone leaves 81 to 89 mV of DC at the
       Gilbert input, never trips, and the reading stays 2.9 to 3.6% low at ss_cold for seconds.
     - high
     - Block stepdet: the mean of the Gilbert cell's split-tail difference over about two periods (rhigh
       and MIM low-pass) into a continuous window comparator, threshold about 40 mV referred to the
       Gilbert input; its trip joins the couplers' reset request.
     - Rows step_up_out, step_down_out, step_up_valid, step_down_valid (+-200 nA at 15 and 35 dB, BW
       low and high; bench steps); rows step_under_out and step_under_quiet (6 nA at 35 dB under a
       band-top tone): rows of corners/recovery.toml, run at every corner by ``make recovery``
       (doc/recovery.md), not by CI; rows stepdet_thr_pos and stepdet_thr_neg (bench stepdet, every
       corner, in CI).
   * - B2
     - With BW high the hold is an IIR of 64 periods, so after a reset it would hold a third of the new
       value when VALID rises; with REF stopped nothing dumps the integrator, which ramps on the
       unchopped offset and spoils the first reading after REF returns, with VALID high throughout.
     - high
     - While VALID is low every dump goes straight onto the hold; a ratiometric missing-REF timer (about
       65 us) pulls VALID low, resets the couplers and holds the integrator dumped, and REF's return is
       a release like any other.
     - Rows step_up_filt, step_down_filt (both BW modes) and the REF-return rows of C4, in
       ``make recovery``, not CI; rows bias_timer, bias_timer_high, valid_delay (bench bias_valid,
       every corner, in CI).
   * - B4
     - Input resistors of 0.5 to 1 MOhm would lower OUTP - OUTN by 2.7 to 5.2%, unseen by the model's
       Gilbert bench, and the integrator's inputs swing between vcmp and VDDA - 0.7 V, beyond a PMOS
       pair's range.
     - medium
     - 2.85 MOhm rhigh input resistors (1% at the pins), an NMOS input pair, and the filter's input
       network in the Gilbert benches that feed the model.
     - Row model_agree (model bench, whose Gilbert bench carries the filter's input network) and
       model_filt_agree; row gilbert_tail (bench gilbert_op with the same network); the filter's rows
       ofilt_iir, ofilt_int_pm, ofilt_int_cm_pm (bench ofilt_op and ofilt_loop at every corner, inputs at
       the Gilbert output CM and at 3.0 V); rows filt_lin, filt_ripple, filt_settle (bench filt,
       ``make recovery``, not CI).
   * - B3
     - A step detector on C2's coupled nodes would load them: coupler_c2 at 0.963 falls to 0.944 with
       two comparator gates and a 50 fF branch, and the coupler was to be drawn before the detector.
     - high
     - The Gilbert cell brings its split-tail nodes out as ports (sensep, sensen) before it is drawn;
       nothing is to load or switch on dp and dn.
     - Row coupler_c2 on the drawn coupler (signoff/accouple.toml and the chain's configuration);
       the Gilbert cell's LVS with its eleven ports (signoff/gilbert.toml).
   * - B5
     - Three more extracted blocks and the new rows of step recovery would take CI past 30 minutes.
     - medium
     - One chain transient timed with the four blocks drawn before any new row; solver changes only
       where the stress runs prove them.
     - The chain transient's time and CI's time in the README.
   * - C2
     - A missing-REF timer charged from the reference current scales with its inverse: 75 us at tt
       becomes 98 us at ss_cold and 57 us at ff_hot, outside the window of one 20 kHz period (50 us)
       and four 50 kHz periods (80 us).
     - medium
     - The timer is ratiometric: rppd into cap_cmim from VDDA against a divider of VDDA, centred near
       65 us.
     - Rows bias_timer and bias_timer_high (bench bias_valid, REF stopping low and high, every corner,
       52 to 78 us).
   * - C4
     - When REF returns, the first dump would find the integrator empty and write zero with VALID high.
     - medium
     - REF's absence raises the couplers' reset request, so its return is a release: the couplers are
       released at a rising LO edge, VALID stays low 5 periods, and dumps go straight onto the hold.
     - Rows refret_valid_low_*, refret_out_* and refret_filt_* (bench refret at 15 dB: REF stopped low,
       so it resumes high, and stopped high, so it resumes low, for 200 us, BW low and then high), rows
       of corners/recovery.toml, run by ``make recovery`` at every corner, not by CI; row valid_delay
       (bench bias_valid, in CI). ``make recovery`` ran bench refret at all five corners.
   * - V1
     - A DC step that lands inside a period is demodulated as chopped DC over the rest of that period,
       so the period it lands in reads wrong before the detector (about one period of latency) can
       trip; a step under the threshold is never flagged at all.
     - medium
     - None in this release: the step rows put each step on a rising LO edge, and the datasheet states
       what a step under the threshold costs and that the period holding a step can read wrong. The
       plan's later fix holds each period's value until the detector has had its latency (review C3).
     - Rows step_under_out and step_under_filt (the error a step just under the threshold leaves);
       the datasheet's step-recovery section.
   * - V2
     - The output filter in every chain transient multiplied a chain transient's run time (tone deck at
       25 dB: 2.4 times with the filter in place against the receiver up to OUTP and OUTN), and its two
       long-gate inverters on RC ramps stopped transients with NaN iterates.
     - medium
     - Benches that read OUTP, OUTN or VALID alone hold the receiver up to OUTP and OUTN (hokpilot_afe)
       with the filter's input network as its load; the filter's own rows hold the whole receiver; the
       inverters have 0.45 um gates.
     - Model bench at tt (model_agree and model_filt_agree on the whole receiver);
       tests/test_netlists.py (the filter's bench include wires ofilt as the top does); doc/failures.md.
   * - C1
     - Crosstalk rows of one receiver see one phase of the coupling between two channels.
     - medium
     - Not built: the second channel is not in this release.
     - None yet (signoff/pending, second_channel).
   * - C3
     - VALID falls after a step has already spoilt a period's value, which the hold has taken with VALID
       high.
     - medium
     - Not built: the two-period commit delay. The datasheet gives the firmware the rule that a reading
       counts once VALID has stayed high for the two periods after it, for both outputs.
     - None yet (signoff/pending, valid_commit_delay).
   * - C5
     - A faster solver can lose the operating point without a word.
     - medium
     - Every chain transient deck checks its own start (bench/start.inc): no figure unless rst falls at
       the first rising LO edge after SETTLE falls or the POR ends. KLU is not used.
     - tests/test_start.py (a stand-in deck released on time, late, early and never); every chain
       transient of the sign-off run; the KLU comparison is not run (signoff/pending, klu_comparison).
