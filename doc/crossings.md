# Corner crossings

The sign-off corners move transistors, resistors and capacitors together. Here we run each leaf's
shortest benches once at the crossings that the specification's ranges allow, outside CI: slow
transistors cold at 3.0 V with fast resistors and capacitors (ss_cold_fastrc), fast transistors hot
at 3.0 V with slow ones (ff_hot_3v0_slowrc), and for the blocks with ratioed logic or latches (bias,
the post-amp's gain decode, lodrv) the skewed MOS corners mos_sf and mos_fs at 3.0 V 85 C and at
3.6 V -40 C with typical resistors and capacitors. The corners are in corners/crossings.toml, which
includes the sign-off configuration, so every bench and row is the sign-off's own. The LO driver
also runs at the other skewed cases (3.6 V at 85 C, 3.0 V at -40 C). The whole chain, from its
operating point, runs the tone bench and the lin bench at 35 dB at every corner of the
configuration, the five sign-off corners included, and lin once more with ten fixed-seed mismatch
samples at ff_cold, where the logic's edges are fastest. Runs without samples leave out the rows
that take them.

Every figure comes from `signoff sim`, one bench at one corner. The block netlist column is what the
run's own cells file says of the block: its schematic, or its extracted layout and the extractor.
The other leaves in a bench are as the sign-off configuration has them. A run that failed, printed
no figure or missed a row is marked FAILED. The verdict quotes `signoff sim`, which says "on the
schematic" for the TIA's rows too, where the block netlist column shows the extracted layout was
simulated. Each run's deck and log are under build/signoff/crossings/BENCH/.

The table was made by

    make crossings    # python3 scripts/crossings.py corners/crossings.toml

and written again with `python3 scripts/crossings.py --again corners/crossings.toml`, which takes each run
that has a log from the run before and simulates only those without (here, runs whose folders
were removed after a fix).

| block | bench | corner | at | block netlist | figures | verdict |
|---|---|---|---|---|---|---|
| bias | bias_op | ss_cold_fastrc |  | schematic | vcmt_v 1.0897; vcm1_v 0.75389; vcmp_v 1.538; vcmd_v 1.5535; ibias_ua 48.388; vcmp_shift_mv -0.841; vcmd_shift_mv -0.951; release_ns 1.7 | met on the schematic (vcmp_supply) |
| bias | bias_op | ff_hot_3v0_slowrc |  | schematic | vcmt_v 0.97164; vcm1_v 0.96263; vcmp_v 1.4864; vcmd_v 1.4809; ibias_ua 44.843; vcmp_shift_mv -0.946; vcmd_shift_mv -1.01; release_ns 1.8 | met on the schematic (vcmp_supply) |
| bias | bias_op | sf_hot_3v0 |  | schematic | vcmt_v 1.1051; vcm1_v 1.1007; vcmp_v 1.6679; vcmd_v 1.6554; ibias_ua 53.283; vcmp_shift_mv -1.226; vcmd_shift_mv -1.25; release_ns 2.1 | met on the schematic (vcmp_supply) |
| bias | bias_op | sf_cold_3v6 |  | schematic | vcmt_v 1.0287; vcm1_v 0.76175; vcmp_v 1.4438; vcmd_v 1.4655; ibias_ua 42.606; vcmp_shift_mv -0.698; vcmd_shift_mv -0.807; release_ns 1.4 | met on the schematic (vcmp_supply) |
| bias | bias_op | fs_hot_3v0 |  | schematic | vcmt_v 1.0416; vcm1_v 0.96719; vcmp_v 1.5926; vcmd_v 1.5766; ibias_ua 51.913; vcmp_shift_mv -1.181; vcmd_shift_mv -1.218; release_ns 2 | met on the schematic (vcmp_supply) |
| bias | bias_op | fs_cold_3v6 |  | schematic | vcmt_v 0.97115; vcm1_v 0.6367; vcmp_v 1.3788; vcmd_v 1.3939; ibias_ua 41.411; vcmp_shift_mv -0.697; vcmd_shift_mv -0.805; release_ns 1.3 | met on the schematic (vcmp_supply) |
| bias | startup | ss_cold_fastrc | ramp_us=1 | schematic | t_settle_us 0.555; iref_ua 10.638; por_us 84.002 | met on the schematic (startup_time, startup_iref) |
| bias | startup | ss_cold_fastrc | ramp_us=1000 | schematic | t_settle_us 0; iref_ua 10.638; por_us 5.002 | met on the schematic (startup_time, startup_iref) |
| bias | startup | ff_hot_3v0_slowrc | ramp_us=1 | schematic | t_settle_us 0.818; iref_ua 9.7193; por_us 104 | met on the schematic (startup_time, startup_iref) |
| bias | startup | ff_hot_3v0_slowrc | ramp_us=1000 | schematic | t_settle_us 0; iref_ua 9.7191; por_us -34.998 | met on the schematic (startup_time, startup_iref) |
| bias | startup | sf_hot_3v0 | ramp_us=1 | schematic | t_settle_us 0.708; iref_ua 11.695; por_us 84.002 | met on the schematic (startup_time, startup_iref) |
| bias | startup | sf_hot_3v0 | ramp_us=1000 | schematic | t_settle_us 0; iref_ua 11.695; por_us 5.002 | met on the schematic (startup_time, startup_iref) |
| bias | startup | sf_cold_3v6 | ramp_us=1 | schematic | t_settle_us 0.553; iref_ua 8.9202; por_us 124 | met on the schematic (startup_time, startup_iref) |
| bias | startup | sf_cold_3v6 | ramp_us=1000 | schematic | t_settle_us 0; iref_ua 8.9202; por_us -155 | met on the schematic (startup_time, startup_iref) |
| bias | startup | fs_hot_3v0 | ramp_us=1 | schematic | t_settle_us 0.745; iref_ua 11.401; por_us 84.002 | met on the schematic (startup_time, startup_iref) |
| bias | startup | fs_hot_3v0 | ramp_us=1000 | schematic | t_settle_us 0; iref_ua 11.401; por_us 5.002 | met on the schematic (startup_time, startup_iref) |
| bias | startup | fs_cold_3v6 | ramp_us=1 | schematic | t_settle_us 0.549; iref_ua 8.6903; por_us 124 | met on the schematic (startup_time, startup_iref) |
| bias | startup | fs_cold_3v6 | ramp_us=1000 | schematic | t_settle_us 0; iref_ua 8.6903; por_us -175 | met on the schematic (startup_time, startup_iref) |
| postamp | pa_loop | ss_cold_fastrc | gain=15 | schematic | gain_err_db 0.00031161; dm_pm_deg 70.08; cm_pm_deg 66.37; f_high_khz 2960.4; out_cm_err_mv 10.989; idd_ua 193.91 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | ss_cold_fastrc | gain=25 | schematic | gain_err_db 0.0014681; dm_pm_deg 83.37; cm_pm_deg 66.41; f_high_khz 1402.5; out_cm_err_mv 10.978; idd_ua 193.91 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | ss_cold_fastrc | gain=35 | schematic | gain_err_db 0.045577; dm_pm_deg 88.95; cm_pm_deg 66.42; f_high_khz 424.53; out_cm_err_mv 10.974; idd_ua 193.91 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | ff_hot_3v0_slowrc | gain=15 | schematic | gain_err_db -0.0023176; dm_pm_deg 76.63; cm_pm_deg 69.88; f_high_khz 1841.5; out_cm_err_mv 8.9138; idd_ua 194.42 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | ff_hot_3v0_slowrc | gain=25 | schematic | gain_err_db -0.011889; dm_pm_deg 87.98; cm_pm_deg 69.92; f_high_khz 813.63; out_cm_err_mv 8.9036; idd_ua 194.42 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | ff_hot_3v0_slowrc | gain=35 | schematic | gain_err_db -0.067999; dm_pm_deg 90.56; cm_pm_deg 69.93; f_high_khz 269.74; out_cm_err_mv 8.8999; idd_ua 194.42 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | sf_hot_3v0 | gain=15 | schematic | gain_err_db -0.011302; dm_pm_deg 71.84; cm_pm_deg 68.7; f_high_khz 2191.4; out_cm_err_mv 8.9104; idd_ua 194.4 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | sf_hot_3v0 | gain=25 | schematic | gain_err_db -0.035305; dm_pm_deg 85.46; cm_pm_deg 68.74; f_high_khz 937.74; out_cm_err_mv 8.8998; idd_ua 194.4 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | sf_hot_3v0 | gain=35 | schematic | gain_err_db -0.1191; dm_pm_deg 89.69; cm_pm_deg 68.75; f_high_khz 298.17; out_cm_err_mv 8.8959; idd_ua 194.4 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | sf_cold_3v6 | gain=15 | schematic | gain_err_db 0.012176; dm_pm_deg 75.42; cm_pm_deg 66.71; f_high_khz 2492.5; out_cm_err_mv 10.752; idd_ua 194.35 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | sf_cold_3v6 | gain=25 | schematic | gain_err_db 0.032959; dm_pm_deg 86.13; cm_pm_deg 66.73; f_high_khz 1217.8; out_cm_err_mv 10.747; idd_ua 194.35 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | sf_cold_3v6 | gain=35 | schematic | gain_err_db 0.12931; dm_pm_deg 89.96; cm_pm_deg 66.74; f_high_khz 385.73; out_cm_err_mv 10.745; idd_ua 194.35 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | fs_hot_3v0 | gain=15 | schematic | gain_err_db -0.013342; dm_pm_deg 72.76; cm_pm_deg 69.58; f_high_khz 2159; out_cm_err_mv 8.5474; idd_ua 194.39 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | fs_hot_3v0 | gain=25 | schematic | gain_err_db -0.041099; dm_pm_deg 85.88; cm_pm_deg 69.63; f_high_khz 915.25; out_cm_err_mv 8.5361; idd_ua 194.39 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | fs_hot_3v0 | gain=35 | schematic | gain_err_db -0.13923; dm_pm_deg 89.79; cm_pm_deg 69.64; f_high_khz 293.07; out_cm_err_mv 8.532; idd_ua 194.39 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | fs_cold_3v6 | gain=15 | schematic | gain_err_db 0.010666; dm_pm_deg 76.41; cm_pm_deg 67.69; f_high_khz 2461; out_cm_err_mv 10.357; idd_ua 194.37 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | fs_cold_3v6 | gain=25 | schematic | gain_err_db 0.028705; dm_pm_deg 86.61; cm_pm_deg 67.71; f_high_khz 1187.9; out_cm_err_mv 10.352; idd_ua 194.37 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | fs_cold_3v6 | gain=35 | schematic | gain_err_db 0.11455; dm_pm_deg 90.07; cm_pm_deg 67.72; f_high_khz 378.37; out_cm_err_mv 10.35; idd_ua 194.37 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| lodrv | lodrv | ss_cold_fastrc |  | extracted by Magic | duty_pct 50.007; overlap_ns 1.12; both_low_ns 0; ilo_ua 0.02509 | met (lo_overlap, lo_duty) |
| lodrv | lodrv | ff_hot_3v0_slowrc |  | extracted by Magic | duty_pct 50.008; overlap_ns 1.33; both_low_ns 0; ilo_ua 0.028582 | met (lo_overlap, lo_duty) |
| lodrv | lodrv | sf_hot_3v0 |  | extracted by Magic | duty_pct 50.008; overlap_ns 1.48; both_low_ns 0; ilo_ua 0.02691 | met (lo_overlap, lo_duty) |
| lodrv | lodrv | sf_cold_3v6 |  | extracted by Magic | duty_pct 50.005; overlap_ns 0.84; both_low_ns 0; ilo_ua 0.034261 | met (lo_overlap, lo_duty) |
| lodrv | lodrv | fs_hot_3v0 |  | extracted by Magic | duty_pct 50.009; overlap_ns 1.47; both_low_ns 0; ilo_ua 0.026961 | met (lo_overlap, lo_duty) |
| lodrv | lodrv | fs_cold_3v6 |  | extracted by Magic | duty_pct 50.006; overlap_ns 0.84; both_low_ns 0; ilo_ua 0.034377 | met (lo_overlap, lo_duty) |
| lodrv | lodrv | sf_hot_3v6 |  | extracted by Magic | duty_pct 50.007; overlap_ns 1.24; both_low_ns 0; ilo_ua 0.034604 | met (lo_overlap, lo_duty) |
| lodrv | lodrv | sf_cold_3v0 |  | extracted by Magic | duty_pct 50.006; overlap_ns 0.99; both_low_ns 0; ilo_ua 0.026287 | met (lo_overlap, lo_duty) |
| lodrv | lodrv | fs_hot_3v6 |  | extracted by Magic | duty_pct 50.008; overlap_ns 1.24; both_low_ns 0; ilo_ua 0.03466 | met (lo_overlap, lo_duty) |
| lodrv | lodrv | fs_cold_3v0 |  | extracted by Magic | duty_pct 50.007; overlap_ns 1; both_low_ns 0; ilo_ua 0.026422 | met (lo_overlap, lo_duty) |
| gilbert | gilbert_op | ss_cold_fastrc |  | extracted by Magic | out_39_mv 95.574; gain 2.4505; lin_err_pct 0.084592; tail_margin_mv 273.88; in_ratio 0.98054; ivdda_ua 48.677 | met (gilbert_tail) |
| gilbert | gilbert_op | ff_hot_3v0_slowrc |  | extracted by Magic | out_39_mv 99.113; gain 2.5412; lin_err_pct 0.068532; tail_margin_mv 354.36; in_ratio 0.98031; ivdda_ua 49.537 | met (gilbert_tail) |
| accouple | coupler | ss_cold_fastrc |  | extracted by Magic | c1_gain 0.96747; c2_gain 0.96372; c1_hp_hz 0.00010967; c2_hp_hz 2.7623e-05 | met on the schematic (coupler_c1, coupler_c2) |
| accouple | coupler | ff_hot_3v0_slowrc |  | extracted by Magic | c1_gain 0.97281; c2_gain 0.96731; c1_hp_hz 1.7615; c2_hp_hz 1.7511 | met on the schematic (coupler_c1, coupler_c2) |
| tia | tia_loop | ss_cold_fastrc |  | extracted by Magic | dm_pm_deg 66.37; cm_pm_deg 70.06; dm_fc_mhz 15.118; cm_fc_mhz 0.7333 | met on the schematic (tia_pm, tia_cm_pm) |
| tia | tia_loop | ff_hot_3v0_slowrc |  | extracted by Magic | dm_pm_deg 69.26; cm_pm_deg 73.36; dm_fc_mhz 10.548; cm_fc_mhz 0.4822 | met on the schematic (tia_pm, tia_cm_pm) |
| tia | tia_noise | ss_cold_fastrc |  | extracted by Magic | in_pa 0.63581; zt_kohm 68.246 | met on the schematic (noise) |
| tia | tia_noise | ff_hot_3v0_slowrc |  | extracted by Magic | in_pa 0.70367; zt_kohm 85.025 | met on the schematic (noise) |
| chain | tone | tt |  | extracted: tia accouple gilbert lodrv | vout_mv 81.906; p_mw 1.3335 | met on the schematic (tone_tt, tone) |
| chain | tone | ss_hot |  | extracted: tia accouple gilbert lodrv | vout_mv 90.018; p_mw 1.2209 | met on the schematic (tone_tt, tone) |
| chain | tone | ss_cold |  | extracted: tia accouple gilbert lodrv | vout_mv 89.742; p_mw 0.92848 | met on the schematic (tone_tt, tone) |
| chain | tone | ff_hot |  | extracted: tia accouple gilbert lodrv | vout_mv 74.055; p_mw 1.9149 | met on the schematic (tone_tt, tone) |
| chain | tone | ff_cold |  | extracted: tia accouple gilbert lodrv | vout_mv 73.739; p_mw 1.4535 | met on the schematic (tone_tt, tone) |
| chain | tone | ss_cold_fastrc |  | extracted: tia accouple gilbert lodrv | vout_mv 72.585; p_mw 1.2705 | met on the schematic (tone_tt, tone) |
| chain | tone | ff_hot_3v0_slowrc |  | extracted: tia accouple gilbert lodrv | vout_mv 91.204; p_mw 1.1655 | met on the schematic (tone_tt, tone) |
| chain | tone | sf_hot_3v0 |  | extracted: tia accouple gilbert lodrv | vout_mv 81.785; p_mw 1.4005 | met on the schematic (tone_tt, tone) |
| chain | tone | sf_cold_3v6 |  | extracted: tia accouple gilbert lodrv | vout_mv 81.799; p_mw 1.2826 | met on the schematic (tone_tt, tone) |
| chain | tone | fs_hot_3v0 |  | extracted: tia accouple gilbert lodrv | vout_mv 82.122; p_mw 1.3656 | met on the schematic (tone_tt, tone) |
| chain | tone | fs_cold_3v6 |  | extracted: tia accouple gilbert lodrv | vout_mv 82.142; p_mw 1.2499 | met on the schematic (tone_tt, tone) |
| chain | tone | sf_hot_3v6 |  | extracted: tia accouple gilbert lodrv | vout_mv 82.148; p_mw 1.6868 | met on the schematic (tone_tt, tone) |
| chain | tone | sf_cold_3v0 |  | extracted: tia accouple gilbert lodrv | vout_mv 81.522; p_mw 1.0643 | met on the schematic (tone_tt, tone) |
| chain | tone | fs_hot_3v6 |  | extracted: tia accouple gilbert lodrv | vout_mv 82.487; p_mw 1.6447 | met on the schematic (tone_tt, tone) |
| chain | tone | fs_cold_3v0 |  | extracted: tia accouple gilbert lodrv | vout_mv 81.868; p_mw 1.0372 | met on the schematic (tone_tt, tone) |
| chain | lin | tt | gain=35 | extracted: tia accouple gilbert lodrv | err_pct 0.0776; thd_dbc -89.74; vin_top_mv 40.364 | met on the schematic (thd, lin) |
| chain | lin | ss_hot | gain=35 | extracted: tia accouple gilbert lodrv | err_pct 0.0771; thd_dbc -92.26; vin_top_mv 44.652 | met on the schematic (thd, lin) |
| chain | lin | ss_cold | gain=35 | extracted: tia accouple gilbert lodrv | err_pct 0.1352; thd_dbc -92.17; vin_top_mv 44.356 | met on the schematic (thd, lin) |
| chain | lin | ff_hot | gain=35 | extracted: tia accouple gilbert lodrv | err_pct 0.0509; thd_dbc -86.72; vin_top_mv 36.406 | met on the schematic (thd, lin) |
| chain | lin | ff_cold | gain=35 | extracted: tia accouple gilbert lodrv | err_pct 0.0742; thd_dbc -87; vin_top_mv 36.12 | met on the schematic (thd, lin) |
| chain | lin | ss_cold_fastrc | gain=35 | extracted: tia accouple gilbert lodrv | err_pct 0.0674; thd_dbc -88.58; vin_top_mv 36.135 | met on the schematic (thd, lin) |
| chain | lin | ff_hot_3v0_slowrc | gain=35 | extracted: tia accouple gilbert lodrv | err_pct 0.0966; thd_dbc -91.34; vin_top_mv 44.587 | met on the schematic (thd, lin) |
| chain | lin | sf_hot_3v0 | gain=35 | extracted: tia accouple gilbert lodrv | err_pct 0.062; thd_dbc -90.3; vin_top_mv 40.688 | met on the schematic (thd, lin) |
| chain | lin | sf_cold_3v6 | gain=35 | extracted: tia accouple gilbert lodrv | err_pct 0.1001; thd_dbc -88.9; vin_top_mv 40.396 | met on the schematic (thd, lin) |
| chain | lin | fs_hot_3v0 | gain=35 | extracted: tia accouple gilbert lodrv | err_pct 0.0693; thd_dbc -89.72; vin_top_mv 40.463 | met on the schematic (thd, lin) |
| chain | lin | fs_cold_3v6 | gain=35 | extracted: tia accouple gilbert lodrv | err_pct 0.1088; thd_dbc -88.9; vin_top_mv 40.2 | met on the schematic (thd, lin) |
| chain | lin | sf_hot_3v6 | gain=35 | extracted: tia accouple gilbert lodrv | err_pct 0.0581; thd_dbc -89.14; vin_top_mv 40.72 | met on the schematic (thd, lin) |
| chain | lin | sf_cold_3v0 | gain=35 | extracted: tia accouple gilbert lodrv | err_pct 0.1017; thd_dbc -90.52; vin_top_mv 40.373 | met on the schematic (thd, lin) |
| chain | lin | fs_hot_3v6 | gain=35 | extracted: tia accouple gilbert lodrv | err_pct 0.0638; thd_dbc -88.92; vin_top_mv 40.497 | met on the schematic (thd, lin) |
| chain | lin | fs_cold_3v0 | gain=35 | extracted: tia accouple gilbert lodrv | err_pct 0.1083; thd_dbc -90.47; vin_top_mv 40.176 | met on the schematic (thd, lin) |
| chain | lin | ff_cold | gain=35 samples=10 | extracted: tia accouple gilbert lodrv | err_pct 0.0742; thd_dbc -87 | FAILED: row lin_mismatch not measured: 1 of 10 runs gave no value: at ff_cold gain=35.0 sample 6, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000470001, timestep = 6.25e-20: trouble with node "xchip.xbias.px1", tran simulation(s) aborted and 1 more; see build/signoff/crossings/lin/ff_cold-gain35-samples10/spec/lin/ff_cold_gain_35.0_sample_6/run.log; row thd_mismatch not measured: 1 of 10 runs gave no value: at ff_cold gain=35.0 sample 6, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000470001, timestep = 6.25e-20: trouble with node "xchip.xbias.px1", tran simulation(s) aborted and 1 more; see build/signoff/crossings/lin/ff_cold-gain35-samples10/spec/lin/ff_cold_gain_35.0_sample_6/run.log |

85 runs, 1 failed.
