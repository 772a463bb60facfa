# Design review coverage

Each finding of the plan's review, and each case of the later reviews, is covered by a bench, a row or a
test. The results below are at tt, from `signoff run signoff/hokpilot.toml` unless a run is named, with
the drawn blocks (TIA, couplers, Gilbert cell, LO driver) as their extracted layouts wherever a bench
holds them and the post-amp and bias as schematics; results at other corners are in the sign-off report and, where one is not met, in
signoff/pending.

| id | finding | covered by | result at tt |
|---|---|---|---|
| R1 | follower gain left out of the gain budget | row pa_gain (pa_loop: follower input to post-amp output at 50 kHz, each gain); rows tone_tt and tone | gain less nominal: -0.0003, -0.003, -0.003 dB at 15, 25, 35 dB; tone 81.9 mV |
| R2 | second supply and 1.2 V logic | tests/test_netlists.py in `make test`: kit devices only in every leaf, top pins VDDA VSS IIN REF G1 G0 SETTLE OUTP OUTN | passes |
| R3 | Gilbert tail out of headroom at ss_cold | row gilbert_tail (worst Vds - Vdsat of the sinks over a stepped transient, every corner); row lin at ss_cold | 315 mV at tt, 273 mV at ss_cold (drawn Gilbert cell); lin 0.135% at ss_cold, every gain |
| R4 | power-up without SETTLE | rows powerup_release, powerup_couple, powerup_tone (from zero, SETTLE low, 1 us and 1 ms ramps, at tt, ss_cold and ff_hot) | clean-clone sign-off run at e885dad: 1 us ramp: released 129.1 us before the check at tt, 80.0 us at ss_cold, 160.0 us at ff_hot; coupled nodes within 0.35, 0.27 and 0.43 mV; tone 81.18, 89.14 and 73.14 mV. 1 ms ramp: 300.0, 160.0 and 400.0 us; 0.534, 0.269 and 1.194 mV; 81.18, 89.15 and 73.14 mV |
| R5 | level shifters at skewed corners | rows lo_overlap and lo_duty (every corner); `make crossings` at mos_sf and mos_fs, 3.0 and 3.6 V, -40 and 85 C (doc/crossings.md) | overlap 1.13 ns, duty 50.007% (drawn LO driver into the drawn quad); skewed corners in doc/crossings.md, all met, never both low |
| R6 | coupling caps too small for their node | rows coupler_c1 and coupler_c2 (transfer at 50 kHz into the real load, every corner) | C1 0.970, C2 0.965 (drawn coupler) |
| R7 | chain transients do not fit CI | one lin transient timed at ss_cold; the CI time | 108 s on one thread with the four drawn blocks extracted, 95 s with the TIA alone (README); CI time in the README |
| R8 | post-amp noise over its budget | row chain_noise (.noise at 35 dB: TIA share, post-amp share and total at 50 kHz, every corner); snr stretch row (bench snr, every corner) | TIA 0.68, rest of the path 0.46, total 0.82 pA/rtHz; SNR 26.35 dB at 0.2 nA pp in 10 Hz (`signoff sim ... snr --corner tt`) |
| S1 | SETTLE released at a tone peak stores the peak on C1 | row release_peak (200 nA pp at 15 dB, tone on through SETTLE, SETTLE falling at a tone peak, against a clean release) | 0.0001% of reading at tt, 0.0003% worst (ff_hot); rst falls at the next rising LO edge |
| S2 | a supply step shifts the Gilbert input CM through C2 | row vcmp_supply (bias_op: vcmp for VDDA 3.6 to 3.0 V, every corner); row supply_step (chain settled at 3.6 V, VDDA falls to 3.0 V, at ss_cold and ff_cold) | vcmp moves -0.90 mV; output shift 0.35% at ss_cold |
| T1 | TIA benches loaded by a stand-in | rows noise, tia_pm, tia_cm_pm with the TIA loaded by C1 and the post-amp (bench/tia_load.inc), every corner, extracted TIA | noise 0.680 pA/rtHz; DM margin 68.2 deg, CM 72.3 deg (worst 64.9 deg DM at ss_cold, 69.4 deg CM at ff_cold) |
| T2 | release edge stopped on 'timestep too small' with a 2% shorter period | `make release-phases` (doc/release_phases.md): SETTLE at 1.1, 1.35, 1.6, 1.9 periods and the short period, tt and ss_cold; rows release_peak and tone | all ten runs complete; 82.243 mV at tt and 90.058 mV at ss_cold at every phase |
| T3 | post-amp CM path through the ladders unstable alone at 15 and 25 dB | row pa_cm_recover (bench pa_kick: both outputs held at ground or VDDA for 10 us, then let go, each gain, every corner); row pa_cm_pm; tests/test_loop.py | CM back to within 0 mV of its level before at every gain and rail and every corner; CM margin 68.5 deg at 15 dB |
| U1 | whole chain without an operating point at fs, 3.6 V, -40 C | `make crossings`: tone and lin at 35 dB at every corner of corners/crossings.toml (doc/crossings.md) | all fifteen corners met; lin at fs_cold_3v6 0.1088% from its line, -88.9 dBc; tone 81.9 mV at tt, 72.6 to 91.2 mV over the crossings |
| U2 | release edge fragile at ff_cold with the sign-off's deck options | `make stress`: 48 chain decks with seeded random release phases, gains and steps (doc/stress.md); lin with ten mismatch samples at ff_cold in `make crossings` | 48 of 48 decks completed; one of ten mismatch samples at ff_cold stopped at a falling REF edge (470 us) in the recorded `make crossings`, a listed miss whose cause was not found (signoff/pending, ff_cold_sample6_cause); on this release's receiver all ten complete at ff_cold, 35 dB (`signoff sim` lin with ten samples: 0.0635 to 0.0843% from the line, -62.9 to -61.8 dBc), another mismatch draw |
| U3 | band's lower edge said to be the operating-point chokes' | band bench: each coupler's corner in place and the edge they make together (`edge_over_couplers`), every corner and gain; row band_low | the chokes never acted (redefined to 1e30 H); edge over the couplers' edge 1.001 at 15 dB, 0.982 at 35 dB (0.971 to 1.002 over every corner and gain) |
| U4 | README's commands fail on a fresh machine | `make build chain` and `make test` on a fresh clone with an empty HOME | on a fresh clone with an empty HOME and no $PYTHON_EXE: the virtual environment made with the klayout wheel, four GDS drawn, tone 81.906 mV, model against chain 0.2005%, 146 tests passed, 6.0 minutes in all; at 93fcdc6 on a fresh clone with an empty HOME and no $PYTHON_EXE: tone 81.177 mV, model against the whole receiver 0.2821% (OFP - OFN 1.2116%), 208 tests passed, 34.7 minutes beside the end of a CI run; at 59cf68b on a fresh clone with an empty HOME and no $PYTHON_EXE: tone 81.177 mV, lin 0.07 to 0.0774% from the line, model against the whole receiver 0.2821% (OFP - OFN 1.2116%), 212 tests passed, 1786 s beside `make recovery` runs |
| B3 | a step detector would load C2's coupled nodes | row coupler_c2 on the drawn coupler (signoff/accouple.toml and the chain's configuration); the Gilbert cell's LVS with sensep and sensen among its eleven ports (signoff/gilbert.toml) | C2 transfer 0.9654 at tt, 0.9601 worst (ff_cold); LVS match, 12 devices and 11 ports |
| B1 | detector threshold against the wrong compression | rows step_up_out, step_down_out, step_up_valid, step_down_valid (+-200 nA at 15 and 35 dB under a band-top tone, SETTLE low, bench steps); rows step_under_out, step_under_quiet (6 nA at 35 dB); these are rows of corners/recovery.toml, run by `make recovery` at every corner and not by CI (signoff/pending, recovery_outside_ci); rows stepdet_thr_pos, stepdet_thr_neg (bench stepdet, every corner, in CI) | stepdet threshold 35.05 to 45.45 mV over the corners; after +-200 nA, OUTP - OUTN within 0.017% whenever VALID is high and VALID back after 9.0 periods (tt and ss_cold, each at 15 and 35 dB); the 6 nA step 1.32% (tt) and 1.60% (ss_cold) with no reset (clean-clone sign-off run at e885dad, when CI held the step rows). `make recovery` (simulated at 6faffac, judged by scripts/recovery.py at c8b0bc8) at ss_hot, ff_hot and ff_cold (doc/recovery.md, 21 runs, all met): OUTP - OUTN within 1.19% after +200 nA at ss_hot, 15 dB (the period that holds the step, which ends before VALID falls) and within 0.02% elsewhere, VALID back after 8.0 to 9.0 periods, the 6 nA step 0.90 to 1.79% (worst ss_hot) with no reset; on this release's step deck (no REF stop, 46 periods at 15 dB), `make recovery` at 330f0c6 (tt and ss_cold, each at 15 and 35 dB) gave the same figures: OUTP - OUTN within 0.0128 to 0.0168%, OFP - OFN within 0.34% (+200 nA, BW low) and 0.039% (-200 nA, BW high), VALID back after 9.0005 periods, the 6 nA step 1.3152% (tt) and 1.5981% (ss_cold) with no reset |
| B2 | VALID wrong with BW high and with REF stopped | rows step_up_filt (BW low), step_down_filt (BW high); rows refret_* (C4; they took the place of rows ref_valid_low, ref_return_out, ref_return_filt, the same REF stop in bench steps, which refret with REF resuming high and BW high repeated); all of them rows of corners/recovery.toml, run by `make recovery`, not by CI; rows bias_timer, bias_timer_high, valid_delay (bench bias_valid, every corner, in CI) | timer 52.27 to 77.31 us, VALID 5.000 periods after the release (bench bias_valid, every corner); OFP - OFN after +200 nA with BW low within 0.34% (tt and ss_cold, 35 dB; 7.9% and 9.2% before the filter cut its input during the sample, doc/failures.md) and 0.10% (15 dB); after -200 nA with BW high within 0.04%; REF stopped (rows ref_*, bench steps): VALID low after 3.18 (tt) and 3.84 (ss_cold) periods, OUTP - OUTN 0.0000% (to the four places printed) and OFP - OFN 0.015% and 0.025% from their readings after it returns (clean-clone sign-off run at e885dad) |
| B4 | filter input resistors load OUTP/OUTN; integrator input range | row model_agree and model_filt_agree (model bench at tt, its Gilbert bench with the filter's input network, compared with the whole receiver); row gilbert_tail (gilbert_op with the same network); rows ofilt_iir, ofilt_int_pm, ofilt_int_cm_pm (every corner, 3.0 V at the ss corners); rows filt_lin, filt_ripple, filt_settle (bench filt, corners/recovery.toml, `make recovery`, not CI) | model against the whole receiver 0.282% on OUTP - OUTN and 1.212% on OFP - OFN at tt; filt rows at tt and ss_cold, when CI held them: 0.079% and 0.131% from the line, ripple 0.0001% and 0.0003%, settling 0.045% and 0.031% (clean-clone sign-off run at e885dad); `make recovery` at 330f0c6 (bench filt at 25 dB, tt and ss_cold): 0.0792% and 0.1308% from the line, ripple 0.0001% and 0.0002%, settling 0.0453% and 0.0306% |
| C1 | crosstalk rows see one phase of the coupling | nothing yet: the second channel (two receivers side by side) is not built, so there are no crosstalk rows; listed in signoff/pending (second_channel) | not run |
| C2 | missing-REF timer outside its window | rows bias_timer and bias_timer_high (bench bias_valid, every corner, 52 to 78 us) | 52.3 to 77.3 us (as B2) |
| C3 | VALID falls after a step has already spoilt a reading | nothing yet in the receiver: the output filter still writes each period's value onto the hold at the next rising LO edge, with no commit delay; the rows with the step at mid-period and 5 us before a rising LO edge are not written; listed in signoff/pending (valid_commit_delay). Today's step rows (steps on a rising LO edge) are B1's | not run |
| C4 | VALID rising on an empty integrator when REF returns | rows refret_valid_low_*, refret_out_*, refret_filt_* (bench refret at 15 dB: REF stopped low, so it resumes high, and stopped high, so it resumes low, for 200 us, first with BW low and then with BW high), rows of corners/recovery.toml, run by `make recovery` at every corner and not by CI; bench steps no longer stops REF (its stop repeated refret's with REF resuming high, BW high). `make recovery` ran bench refret at all five corners | bench refret in the clean-clone CI at 93fcdc6, both held levels: VALID low 3.18 (tt) and 3.84 (ss_cold) periods after the last rising REF edge; after REF returns, VALID back 6.0 periods after the rising edge that ends a low stop and 6.75 periods after the end of a high stop (a quarter period before its falling edge); OUTP - OUTN within 0.0001% and OFP - OFN within 0.0001% with BW low and 0.010% (tt) and 0.017% (ss_cold) with BW high, no reset; `make recovery` at 330f0c6 (bench refret with its run in bench/steps_run.inc, tt and ss_cold, both held levels) gave the same figures; at ss_hot, ff_hot and ff_cold (`make recovery` at 330f0c6): VALID low 3.83, 2.59 and 2.60 periods after the last rising REF edge, OUTP - OUTN within 0.0000% and OFP - OFN within 0.0158% after the return, both held levels, both BW modes |
| C5 | a faster solver can lose the operating point silently | every chain transient deck (lin, tone, release, supply, power, filt, steps, powerup, stress, and the model's whole-receiver tone) includes bench/start.inc after its tran: no figure unless rst is high when SETTLE falls (power-up: when the POR ends) and falls within 1 us after the first rising LO edge after it; tests/test_start.py runs the check on a stand-in deck released on time, a period late, 2 us late, early, before SETTLE, never, and with rst's sign swapped. KLU is not used: the whole sign-off comparison against the default solver is not run; listed in signoff/pending (klu_comparison) | the check found two late starts, both mended (doc/failures.md, start of the chain transients); rst falls 0.6 to 1.23 ns after the edge in cut decks at every corner run |
| V1 | a step inside a period, or under the threshold | rows step_under_out, step_under_filt; the datasheet's step-recovery section | see B1 and B2 |
| V2 | the filter in every chain transient: run time and NaN stops | model bench at tt on the whole receiver; tests/test_netlists.py; doc/failures.md | whole receiver and load model agree on OUTP - OUTN within 0.001% (tone deck at tt, scratch); tests pass |
| B5 | new rows would not fit CI | one chain transient timed with the four blocks drawn; CI's time (README) | lin at 35 dB, ss_cold: 428 s on one thread with the new blocks (README), 447 s in CI; CI 6359 s on a clean clone at e885dad (spec rows 5420 s, planted faults 912 s; each step deck 2328 to 2636 s), against the 30-minute aim: not met; the CI at 93fcdc6 (with bench refret) took 11 853 s, 989 s of it the planted faults, each step deck 4460 to 5038 s, each REF-return deck 3814 to 3957 s; the long whole-receiver transients and the 1 ms power-up then moved to corners/recovery.toml (`make recovery`, not CI), and the CI at 9992447 took 4094 s (spec rows 3112 s, planted faults 949 s, every configuration SIGNOFF PASS), lin at 35 dB, ss_cold 430 s: still over the aim |

The review's hand checks (TIA loop, TIA noise at ff_hot, resistor flicker, post-amp bandwidth at 35 dB and
loop at 15 dB, chain upper edge at ss_hot, THD at 39 mV) are covered by the locked rows tia_pm, noise,
pa_pm, band_high and thd; their worst figures are in the README.
