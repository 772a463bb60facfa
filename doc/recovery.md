# Step recovery, REF's return, the output filter and the slow power-up

CI runs none of these: each run of the whole receiver's step-recovery bench (bench/steps.sp),
REF-return bench (bench/refret.sp) and output-filter bench (bench/filt.sp) took 29 to 84 minutes
in the last CI that held them, and the power-up bench on the 1 ms ramp (bench/powerup.sp) 50
minutes. Here steps (15 and 35 dB),
refret (15 dB, REF resuming high and low) and filt (25 dB) run at the five sign-off corners, powerup
on the 1 ms ramp at tt, ss_cold and ff_hot, and the lin and filt benches at 25 dB with the pilot at
20 kHz and at 100 kHz at tt, ss_cold and ss_hot.
Every figure comes from `signoff sim`
on corners/recovery.toml (the sign-off configuration with these benches and their rows), with the
drawn blocks as their extracted layouts; the verdict quotes its rows, whose limits are the
configuration's. A run is judged on the rows of the figures it is
run for (the step deck steps just under the threshold at 35 dB only; lin at 25 dB
is judged on the lin and thd rows, which CI runs at 35 dB); signoff sim also judges the bench's
other rows, finds them not measured and exits 1, and the verdict names them.
A run that failed, printed no figure or missed a row is marked FAILED; one left out of the run that
wrote this record, with no log of an earlier one, is marked NOT RUN. Each run's deck and log are
under build/signoff/recovery/.

The table was made by

    make recovery    # python3 scripts/recovery.py

| bench | corner | at | figures | verdict |
|---|---|---|---|---|
| steps | tt | gain=15 | up_out_err_pct 0.0128; up_filt_err_pct 0.0898; up_valid_periods 9.0005; down_out_err_pct 0.0128; down_filt_err_pct 0.0216; down_valid_periods 9.0005 | met on the schematic (step_up_out, step_up_filt, step_up_valid, step_down_out, step_down_filt, step_down_valid); not judged here, their rows hold at another point of the bench: step_under_filt, step_under_out, step_under_quiet |
| steps | tt | gain=35 | up_out_err_pct 0.0168; up_filt_err_pct 0.3402; up_valid_periods 9.0005; down_out_err_pct 0.0161; down_filt_err_pct 0.0125; down_valid_periods 9.0005; under_out_err_pct 1.3152; under_filt_err_pct 0.2103; under_resets 0 | met on the schematic (step_up_out, step_up_filt, step_up_valid, step_down_out, step_down_filt, step_down_valid, step_under_out, step_under_filt, step_under_quiet) |
| steps | ss_cold | gain=15 | up_out_err_pct 0.0162; up_filt_err_pct 0.1004; up_valid_periods 9.0005; down_out_err_pct 0.0162; down_filt_err_pct 0.0394; down_valid_periods 9.0005 | met on the schematic (step_up_out, step_up_filt, step_up_valid, step_down_out, step_down_filt, step_down_valid); not judged here, their rows hold at another point of the bench: step_under_filt, step_under_out, step_under_quiet |
| steps | ss_cold | gain=35 | up_out_err_pct 0.0166; up_filt_err_pct 0.3372; up_valid_periods 9.0005; down_out_err_pct 0.0164; down_filt_err_pct 0.0233; down_valid_periods 9.0005; under_out_err_pct 1.5981; under_filt_err_pct 0.2897; under_resets 0 | met on the schematic (step_up_out, step_up_filt, step_up_valid, step_down_out, step_down_filt, step_down_valid, step_under_out, step_under_filt, step_under_quiet) |
| steps | ss_hot | gain=15 | up_out_err_pct 1.1897; up_filt_err_pct 0.033; up_valid_periods 9.0006; down_out_err_pct 0.0144; down_filt_err_pct 0.0331; down_valid_periods 9.0006 | met on the schematic (step_up_out, step_up_filt, step_up_valid, step_down_out, step_down_filt, step_down_valid); not judged here, their rows hold at another point of the bench: step_under_filt, step_under_out, step_under_quiet |
| steps | ss_hot | gain=35 | up_out_err_pct 0.0192; up_filt_err_pct 0.1776; up_valid_periods 9.0006; down_out_err_pct 0.0179; down_filt_err_pct 0.0392; down_valid_periods 9.0006; under_out_err_pct 1.7892; under_filt_err_pct 0.2589; under_resets 0 | met on the schematic (step_up_out, step_up_filt, step_up_valid, step_down_out, step_down_filt, step_down_valid, step_under_out, step_under_filt, step_under_quiet) |
| steps | ff_hot | gain=15 | up_out_err_pct 0.0105; up_filt_err_pct 0.0683; up_valid_periods 9.0005; down_out_err_pct 0.0103; down_filt_err_pct 0.0303; down_valid_periods 9.0005 | met on the schematic (step_up_out, step_up_filt, step_up_valid, step_down_out, step_down_filt, step_down_valid); not judged here, their rows hold at another point of the bench: step_under_filt, step_under_out, step_under_quiet |
| steps | ff_hot | gain=35 | up_out_err_pct 0.0117; up_filt_err_pct 0.2759; up_valid_periods 8.0005; down_out_err_pct 0.0108; down_filt_err_pct 0.0256; down_valid_periods 8.0005; under_out_err_pct 1.0091; under_filt_err_pct 0.1941; under_resets 0 | met on the schematic (step_up_out, step_up_filt, step_up_valid, step_down_out, step_down_filt, step_down_valid, step_under_out, step_under_filt, step_under_quiet) |
| steps | ff_cold | gain=15 | up_out_err_pct 0.0112; up_filt_err_pct 0.1426; up_valid_periods 9.0005; down_out_err_pct 0.0112; down_filt_err_pct 0.0113; down_valid_periods 9.0005 | met on the schematic (step_up_out, step_up_filt, step_up_valid, step_down_out, step_down_filt, step_down_valid); not judged here, their rows hold at another point of the bench: step_under_filt, step_under_out, step_under_quiet |
| steps | ff_cold | gain=35 | - | NOT RUN: left out of this run of the record, and no log of an earlier one |
| refret | tt | gain=15 hold=0 | bwlow_low_periods 3.1795; bwlow_out_err_pct 0; bwlow_filt_err_pct 0; bwhigh_low_periods 3.1795; bwhigh_out_err_pct 0; bwhigh_filt_err_pct 0.01 | met on the schematic (refret_valid_low_bwlow, refret_out_bwlow, refret_filt_bwlow, refret_valid_low_bwhigh, refret_out_bwhigh, refret_filt_bwhigh) |
| refret | tt | gain=15 hold=1 | bwlow_low_periods 3.1795; bwlow_out_err_pct 0; bwlow_filt_err_pct 0; bwhigh_low_periods 3.1795; bwhigh_out_err_pct 0; bwhigh_filt_err_pct 0.01 | met on the schematic (refret_valid_low_bwlow, refret_out_bwlow, refret_filt_bwlow, refret_valid_low_bwhigh, refret_out_bwhigh, refret_filt_bwhigh) |
| refret | ss_cold | gain=15 hold=0 | bwlow_low_periods 3.8395; bwlow_out_err_pct 0; bwlow_filt_err_pct 0.0001; bwhigh_low_periods 3.8395; bwhigh_out_err_pct 0.0001; bwhigh_filt_err_pct 0.0167 | met on the schematic (refret_valid_low_bwlow, refret_out_bwlow, refret_filt_bwlow, refret_valid_low_bwhigh, refret_out_bwhigh, refret_filt_bwhigh) |
| refret | ss_cold | gain=15 hold=1 | bwlow_low_periods 3.8395; bwlow_out_err_pct 0.0001; bwlow_filt_err_pct 0.0001; bwhigh_low_periods 3.8395; bwhigh_out_err_pct 0.0001; bwhigh_filt_err_pct 0.0167 | met on the schematic (refret_valid_low_bwlow, refret_out_bwlow, refret_filt_bwlow, refret_valid_low_bwhigh, refret_out_bwhigh, refret_filt_bwhigh) |
| refret | ss_hot | gain=15 hold=0 | bwlow_low_periods 3.8305; bwlow_out_err_pct 0; bwlow_filt_err_pct 0.0001; bwhigh_low_periods 3.8305; bwhigh_out_err_pct 0; bwhigh_filt_err_pct 0.0102 | met on the schematic (refret_valid_low_bwlow, refret_out_bwlow, refret_filt_bwlow, refret_valid_low_bwhigh, refret_out_bwhigh, refret_filt_bwhigh) |
| refret | ss_hot | gain=15 hold=1 | bwlow_low_periods 3.8305; bwlow_out_err_pct 0; bwlow_filt_err_pct 0.0001; bwhigh_low_periods 3.8305; bwhigh_out_err_pct 0; bwhigh_filt_err_pct 0.0102 | met on the schematic (refret_valid_low_bwlow, refret_out_bwlow, refret_filt_bwlow, refret_valid_low_bwhigh, refret_out_bwhigh, refret_filt_bwhigh) |
| refret | ff_hot | gain=15 hold=0 | bwlow_low_periods 2.593; bwlow_out_err_pct 0; bwlow_filt_err_pct 0.0015; bwhigh_low_periods 2.593; bwhigh_out_err_pct 0; bwhigh_filt_err_pct 0.0158 | met on the schematic (refret_valid_low_bwlow, refret_out_bwlow, refret_filt_bwlow, refret_valid_low_bwhigh, refret_out_bwhigh, refret_filt_bwhigh) |
| refret | ff_hot | gain=15 hold=1 | bwlow_low_periods 2.593; bwlow_out_err_pct 0; bwlow_filt_err_pct 0.0015; bwhigh_low_periods 2.593; bwhigh_out_err_pct 0; bwhigh_filt_err_pct 0.0158 | met on the schematic (refret_valid_low_bwlow, refret_out_bwlow, refret_filt_bwlow, refret_valid_low_bwhigh, refret_out_bwhigh, refret_filt_bwhigh) |
| refret | ff_cold | gain=15 hold=0 | bwlow_low_periods 2.6015; bwlow_out_err_pct 0; bwlow_filt_err_pct 0.0002; bwhigh_low_periods 2.6015; bwhigh_out_err_pct 0; bwhigh_filt_err_pct 0.0077 | met on the schematic (refret_valid_low_bwlow, refret_out_bwlow, refret_filt_bwlow, refret_valid_low_bwhigh, refret_out_bwhigh, refret_filt_bwhigh) |
| refret | ff_cold | gain=15 hold=1 | bwlow_low_periods 2.6015; bwlow_out_err_pct 0; bwlow_filt_err_pct 0.0002; bwhigh_low_periods 2.6015; bwhigh_out_err_pct 0; bwhigh_filt_err_pct 0.0077 | met on the schematic (refret_valid_low_bwlow, refret_out_bwlow, refret_filt_bwlow, refret_valid_low_bwhigh, refret_out_bwhigh, refret_filt_bwhigh) |
| filt | tt | gain=25 | filt_err_pct 0.0792; filt_ripple_pct 0.0001; filt_settle_pct 0.0453 | met on the schematic (filt_lin, filt_ripple, filt_settle) |
| filt | ss_cold | gain=25 | filt_err_pct 0.1308; filt_ripple_pct 0.0002; filt_settle_pct 0.0306 | met on the schematic (filt_lin, filt_ripple, filt_settle) |
| filt | ss_hot | gain=25 | filt_err_pct 0.0734; filt_ripple_pct 0.0002; filt_settle_pct 0.0228 | met on the schematic (filt_lin, filt_ripple, filt_settle) |
| filt | ff_hot | gain=25 | filt_err_pct 0.0584; filt_ripple_pct 0.0029; filt_settle_pct 0.0612 | met on the schematic (filt_lin, filt_ripple, filt_settle) |
| filt | ff_cold | gain=25 | filt_err_pct 0.1147; filt_ripple_pct 0.0005; filt_settle_pct 0.0582 | met on the schematic (filt_lin, filt_ripple, filt_settle) |
| powerup | tt | ramp_us=1000 | release_lead_us 300; couple_err_mv 0.534; vout_mv 81.18 | met on the schematic (powerup_release_slow, powerup_couple_slow, powerup_tone_slow); not judged here, their rows hold at another point of the bench: powerup_couple, powerup_release, powerup_tone |
| powerup | ss_cold | ramp_us=1000 | release_lead_us 160; couple_err_mv 0.269; vout_mv 89.15 | met on the schematic (powerup_release_slow, powerup_couple_slow, powerup_tone_slow); not judged here, their rows hold at another point of the bench: powerup_couple, powerup_release, powerup_tone |
| powerup | ff_hot | ramp_us=1000 | release_lead_us 400; couple_err_mv 1.194; vout_mv 73.143 | met on the schematic (powerup_release_slow, powerup_couple_slow, powerup_tone_slow); not judged here, their rows hold at another point of the bench: powerup_couple, powerup_release, powerup_tone |
| lin | tt | gain=25 pilot_khz=20 | err_pct 0.0704; thd_dbc -88.57; ov_resets 0 | met on the schematic (thd, lin, no_reset_overload) |
| filt | tt | gain=25 pilot_khz=20 | filt_err_pct 0.1577; filt_ripple_pct 0.0003; filt_settle_pct 0.0241 | met on the schematic (filt_lin, filt_ripple, filt_settle) |
| lin | ss_cold | gain=25 pilot_khz=20 | err_pct 0.1209; thd_dbc -81.85; ov_resets 0 | met on the schematic (thd, lin, no_reset_overload) |
| filt | ss_cold | gain=25 pilot_khz=20 | filt_err_pct 0.1893; filt_ripple_pct 0.0003; filt_settle_pct 0.0115 | met on the schematic (filt_lin, filt_ripple, filt_settle) |
| lin | ss_hot | gain=25 pilot_khz=20 | err_pct 0.0699; thd_dbc -81.72; ov_resets 0 | met on the schematic (thd, lin, no_reset_overload) |
| filt | ss_hot | gain=25 pilot_khz=20 | - | NOT RUN: left out of this run of the record, and no log of an earlier one |
| lin | tt | gain=25 pilot_khz=100 | err_pct 0.0698; thd_dbc -89.47; ov_resets 0 | met on the schematic (thd, lin, no_reset_overload) |
| filt | tt | gain=25 pilot_khz=100 | filt_err_pct 0.0729; filt_ripple_pct 0.0001; filt_settle_pct 0.029 | met on the schematic (filt_lin, filt_ripple, filt_settle) |
| lin | ss_cold | gain=25 pilot_khz=100 | err_pct 0.1211; thd_dbc -90.18; ov_resets 0 | met on the schematic (thd, lin, no_reset_overload) |
| filt | ss_cold | gain=25 pilot_khz=100 | filt_err_pct 0.1251; filt_ripple_pct 0.0002; filt_settle_pct 0.0049 | met on the schematic (filt_lin, filt_ripple, filt_settle) |
| lin | ss_hot | gain=25 pilot_khz=100 | err_pct 0.0699; thd_dbc -89.78; ov_resets 0 | met on the schematic (thd, lin, no_reset_overload) |
| filt | ss_hot | gain=25 pilot_khz=100 | - | NOT RUN: left out of this run of the record, and no log of an earlier one |

40 runs, 0 failed, 3 not run.
