# Step recovery and pilot range

CI runs the step-recovery bench (bench/steps.sp) and the output filter's bench (bench/filt.sp) at tt
and ss_cold only. Here they run at the other three sign-off corners (steps at 15 and 35 dB, filt at
25 dB),
and the lin and filt benches run at 25 dB with the pilot at 20 kHz and at 100 kHz at tt, ss_cold and
ss_hot.
Every figure comes from `signoff sim`
on the sign-off configuration, with the drawn blocks as their extracted layouts; the verdict quotes
its rows, whose limits are the configuration's. A run is judged on the rows of the figures it is
run for (the step deck stops REF at 15 dB and steps just under the threshold at 35 dB; lin at 25 dB
is judged on the lin and thd rows, which CI runs at 35 dB); signoff sim also judges the bench's
other rows, finds them not measured and exits 1, and the verdict names them.
A run that failed, printed no figure or missed a row is marked FAILED. Each run's deck and log are
under build/signoff/recovery/.

The table was made by

    make recovery    # python3 scripts/recovery.py

| bench | corner | at | figures | verdict |
|---|---|---|---|---|
| steps | ss_hot | gain=15 | up_out_err_pct 1.1897; up_filt_err_pct 0.033; up_valid_periods 9.0006; down_out_err_pct 0.0144; down_filt_err_pct 0.0331; down_valid_periods 9.0006; ref_low_periods 3.8305; ref_out_err_pct 0; ref_filt_err_pct 0.0149 | met on the schematic (step_up_out, step_up_filt, step_up_valid, step_down_out, step_down_filt, step_down_valid, ref_valid_low, ref_return_out, ref_return_filt); not judged here, their figures come from another gain: step_under_filt, step_under_out, step_under_quiet |
| steps | ss_hot | gain=35 | up_out_err_pct 0.0192; up_filt_err_pct 0.1776; up_valid_periods 9.0006; down_out_err_pct 0.0179; down_filt_err_pct 0.0392; down_valid_periods 9.0006; under_out_err_pct 1.7892; under_filt_err_pct 0.2589; under_resets 0 | met on the schematic (step_up_out, step_up_filt, step_up_valid, step_down_out, step_down_filt, step_down_valid, step_under_out, step_under_filt, step_under_quiet); not judged here, their figures come from another gain: ref_return_filt, ref_return_out, ref_valid_low |
| steps | ff_hot | gain=15 | up_out_err_pct 0.0105; up_filt_err_pct 0.0683; up_valid_periods 9.0005; down_out_err_pct 0.0103; down_filt_err_pct 0.0303; down_valid_periods 9.0005; ref_low_periods 2.593; ref_out_err_pct 0.0001; ref_filt_err_pct 0.0228 | met on the schematic (step_up_out, step_up_filt, step_up_valid, step_down_out, step_down_filt, step_down_valid, ref_valid_low, ref_return_out, ref_return_filt); not judged here, their figures come from another gain: step_under_filt, step_under_out, step_under_quiet |
| steps | ff_hot | gain=35 | up_out_err_pct 0.0117; up_filt_err_pct 0.2758; up_valid_periods 8.0005; down_out_err_pct 0.0108; down_filt_err_pct 0.0256; down_valid_periods 8.0005; under_out_err_pct 1.0089; under_filt_err_pct 0.1941; under_resets 0 | met on the schematic (step_up_out, step_up_filt, step_up_valid, step_down_out, step_down_filt, step_down_valid, step_under_out, step_under_filt, step_under_quiet); not judged here, their figures come from another gain: ref_return_filt, ref_return_out, ref_valid_low |
| steps | ff_cold | gain=15 | up_out_err_pct 0.0112; up_filt_err_pct 0.1426; up_valid_periods 9.0005; down_out_err_pct 0.0112; down_filt_err_pct 0.0113; down_valid_periods 9.0005; ref_low_periods 2.6015; ref_out_err_pct 0; ref_filt_err_pct 0.0113 | met on the schematic (step_up_out, step_up_filt, step_up_valid, step_down_out, step_down_filt, step_down_valid, ref_valid_low, ref_return_out, ref_return_filt); not judged here, their figures come from another gain: step_under_filt, step_under_out, step_under_quiet |
| steps | ff_cold | gain=35 | up_out_err_pct 0.0119; up_filt_err_pct 0.5092; up_valid_periods 9.0005; down_out_err_pct 0.0119; down_filt_err_pct 0.064; down_valid_periods 8.0005; under_out_err_pct 0.8973; under_filt_err_pct 0.1697; under_resets 0 | met on the schematic (step_up_out, step_up_filt, step_up_valid, step_down_out, step_down_filt, step_down_valid, step_under_out, step_under_filt, step_under_quiet); not judged here, their figures come from another gain: ref_return_filt, ref_return_out, ref_valid_low |
| filt | ss_hot | gain=25 | filt_err_pct 0.0735; filt_ripple_pct 0.0002; filt_settle_pct 0.0228 | met on the schematic (filt_lin, filt_ripple, filt_settle) |
| filt | ff_hot | gain=25 | filt_err_pct 0.0584; filt_ripple_pct 0.003; filt_settle_pct 0.0614 | met on the schematic (filt_lin, filt_ripple, filt_settle) |
| filt | ff_cold | gain=25 | filt_err_pct 0.1147; filt_ripple_pct 0.0005; filt_settle_pct 0.0574 | met on the schematic (filt_lin, filt_ripple, filt_settle) |
| lin | tt | gain=25 pilot_khz=20 | err_pct 0.0697; thd_dbc -88.57; ov_resets 0 | met on the schematic (thd, lin, no_reset_overload) |
| filt | tt | gain=25 pilot_khz=20 | filt_err_pct 0.1578; filt_ripple_pct 0.0003; filt_settle_pct 0.024 | met on the schematic (filt_lin, filt_ripple, filt_settle) |
| lin | ss_cold | gain=25 pilot_khz=20 | err_pct 0.1209; thd_dbc -81.85; ov_resets 0 | met on the schematic (thd, lin, no_reset_overload) |
| filt | ss_cold | gain=25 pilot_khz=20 | filt_err_pct 0.1894; filt_ripple_pct 0.0003; filt_settle_pct 0.0115 | met on the schematic (filt_lin, filt_ripple, filt_settle) |
| lin | ss_hot | gain=25 pilot_khz=20 | err_pct 0.0699; thd_dbc -81.72; ov_resets 0 | met on the schematic (thd, lin, no_reset_overload) |
| filt | ss_hot | gain=25 pilot_khz=20 | filt_err_pct 0.0936; filt_ripple_pct 0.0006; filt_settle_pct 0.0016 | met on the schematic (filt_lin, filt_ripple, filt_settle) |
| lin | tt | gain=25 pilot_khz=100 | err_pct 0.0698; thd_dbc -89.48; ov_resets 0 | met on the schematic (thd, lin, no_reset_overload) |
| filt | tt | gain=25 pilot_khz=100 | filt_err_pct 0.0729; filt_ripple_pct 0.0001; filt_settle_pct 0.029 | met on the schematic (filt_lin, filt_ripple, filt_settle) |
| lin | ss_cold | gain=25 pilot_khz=100 | err_pct 0.1211; thd_dbc -90.18; ov_resets 0 | met on the schematic (thd, lin, no_reset_overload) |
| filt | ss_cold | gain=25 pilot_khz=100 | filt_err_pct 0.1251; filt_ripple_pct 0.0001; filt_settle_pct 0.0049 | met on the schematic (filt_lin, filt_ripple, filt_settle) |
| lin | ss_hot | gain=25 pilot_khz=100 | err_pct 0.0699; thd_dbc -89.77; ov_resets 0 | met on the schematic (thd, lin, no_reset_overload) |
| filt | ss_hot | gain=25 pilot_khz=100 | filt_err_pct 0.0723; filt_ripple_pct 0.0002; filt_settle_pct 0.0022 | met on the schematic (filt_lin, filt_ripple, filt_settle) |

21 runs, 0 failed.
