# Corner crossings

The sign-off corners move transistors, resistors and capacitors together. Here we run each leaf's
shortest benches once at the crossings that the specification's ranges allow, outside CI: slow
transistors cold at 3.0 V with fast resistors and capacitors (ss_cold_fastrc), fast transistors hot
at 3.0 V with slow ones (ff_hot_3v0_slowrc), and for the blocks with ratioed logic or latches (bias,
the post-amp's gain decode, lodrv) the skewed MOS corners mos_sf and mos_fs at 3.0 V 85 C and at
3.6 V -40 C with typical resistors and capacitors. The corners are in corners/crossings.toml, which
includes the sign-off configuration, so every bench and row is the sign-off's own. The LO driver
also runs at the other skewed cases (3.6 V at 85 C, 3.0 V at -40 C).

Every figure comes from `signoff sim`, one bench at one corner. The block netlist column is what the
run's own cells file says of the block: its schematic, or its extracted layout and the extractor.
The other leaves in a bench are as the sign-off configuration has them. A run that failed, printed
no figure or missed a row is marked FAILED. The verdict quotes `signoff sim`, which says "on the
schematic" for the TIA's rows too, where the block netlist column shows the extracted layout was
simulated. Each run's deck and log are under build/signoff/crossings/BENCH/.

The table was made by

    make crossings    # python3 scripts/crossings.py corners/crossings.toml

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
| postamp | pa_loop | ss_cold_fastrc | gain=15 | schematic | gain_err_db 0.0003008; dm_pm_deg 70.29; cm_pm_deg 66.55; f_high_khz 2955.2; out_cm_err_mv 10.989; idd_ua 193.91 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | ss_cold_fastrc | gain=25 | schematic | gain_err_db 0.0014437; dm_pm_deg 83.47; cm_pm_deg 66.59; f_high_khz 1400; out_cm_err_mv 10.978; idd_ua 193.91 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | ss_cold_fastrc | gain=35 | schematic | gain_err_db 0.045511; dm_pm_deg 88.98; cm_pm_deg 66.6; f_high_khz 424.31; out_cm_err_mv 10.974; idd_ua 193.91 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | ff_hot_3v0_slowrc | gain=15 | schematic | gain_err_db -0.0023361; dm_pm_deg 76.82; cm_pm_deg 70.02; f_high_khz 1838.1; out_cm_err_mv 8.9138; idd_ua 194.42 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | ff_hot_3v0_slowrc | gain=25 | schematic | gain_err_db -0.011938; dm_pm_deg 88.06; cm_pm_deg 70.06; f_high_khz 812.59; out_cm_err_mv 8.9036; idd_ua 194.42 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | ff_hot_3v0_slowrc | gain=35 | schematic | gain_err_db -0.068112; dm_pm_deg 90.59; cm_pm_deg 70.07; f_high_khz 269.65; out_cm_err_mv 8.8999; idd_ua 194.42 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | sf_hot_3v0 | gain=15 | schematic | gain_err_db -0.01132; dm_pm_deg 72.04; cm_pm_deg 68.86; f_high_khz 2187; out_cm_err_mv 8.9104; idd_ua 194.4 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | sf_hot_3v0 | gain=25 | schematic | gain_err_db -0.035349; dm_pm_deg 85.55; cm_pm_deg 68.9; f_high_khz 936.26; out_cm_err_mv 8.8998; idd_ua 194.4 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | sf_hot_3v0 | gain=35 | schematic | gain_err_db -0.11921; dm_pm_deg 89.72; cm_pm_deg 68.91; f_high_khz 298.05; out_cm_err_mv 8.8959; idd_ua 194.4 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | sf_cold_3v6 | gain=15 | schematic | gain_err_db 0.012166; dm_pm_deg 75.63; cm_pm_deg 66.87; f_high_khz 2488.3; out_cm_err_mv 10.752; idd_ua 194.35 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | sf_cold_3v6 | gain=25 | schematic | gain_err_db 0.03293; dm_pm_deg 86.23; cm_pm_deg 66.89; f_high_khz 1215.9; out_cm_err_mv 10.747; idd_ua 194.35 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | sf_cold_3v6 | gain=35 | schematic | gain_err_db 0.12924; dm_pm_deg 89.99; cm_pm_deg 66.9; f_high_khz 385.56; out_cm_err_mv 10.745; idd_ua 194.35 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | fs_hot_3v0 | gain=15 | schematic | gain_err_db -0.013361; dm_pm_deg 72.95; cm_pm_deg 69.73; f_high_khz 2154.8; out_cm_err_mv 8.5474; idd_ua 194.39 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | fs_hot_3v0 | gain=25 | schematic | gain_err_db -0.041143; dm_pm_deg 85.97; cm_pm_deg 69.77; f_high_khz 913.87; out_cm_err_mv 8.5361; idd_ua 194.39 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | fs_hot_3v0 | gain=35 | schematic | gain_err_db -0.13933; dm_pm_deg 89.82; cm_pm_deg 69.79; f_high_khz 292.96; out_cm_err_mv 8.532; idd_ua 194.39 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | fs_cold_3v6 | gain=15 | schematic | gain_err_db 0.010654; dm_pm_deg 76.6; cm_pm_deg 67.84; f_high_khz 2456.9; out_cm_err_mv 10.357; idd_ua 194.37 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | fs_cold_3v6 | gain=25 | schematic | gain_err_db 0.028681; dm_pm_deg 86.7; cm_pm_deg 67.87; f_high_khz 1186.2; out_cm_err_mv 10.352; idd_ua 194.37 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| postamp | pa_loop | fs_cold_3v6 | gain=35 | schematic | gain_err_db 0.11448; dm_pm_deg 90.1; cm_pm_deg 67.87; f_high_khz 378.21; out_cm_err_mv 10.35; idd_ua 194.37 | met on the schematic (pa_pm, pa_cm_pm, pa_gain) |
| lodrv | lodrv | ss_cold_fastrc |  | schematic | duty_pct 50.005; overlap_ns 0.83; both_low_ns 0; ilo_ua 0.019376 | met on the schematic (lo_overlap, lo_duty) |
| lodrv | lodrv | ff_hot_3v0_slowrc |  | schematic | duty_pct 50.006; overlap_ns 1.01; both_low_ns 0; ilo_ua 0.02284 | met on the schematic (lo_overlap, lo_duty) |
| lodrv | lodrv | sf_hot_3v0 |  | schematic | duty_pct 50.006; overlap_ns 1.1; both_low_ns 0; ilo_ua 0.021155 | met on the schematic (lo_overlap, lo_duty) |
| lodrv | lodrv | sf_cold_3v6 |  | schematic | duty_pct 50.004; overlap_ns 0.64; both_low_ns 0; ilo_ua 0.02738 | met on the schematic (lo_overlap, lo_duty) |
| lodrv | lodrv | fs_hot_3v0 |  | schematic | duty_pct 50.007; overlap_ns 1.1; both_low_ns 0; ilo_ua 0.021175 | met on the schematic (lo_overlap, lo_duty) |
| lodrv | lodrv | fs_cold_3v6 |  | schematic | duty_pct 50.005; overlap_ns 0.64; both_low_ns 0; ilo_ua 0.027432 | met on the schematic (lo_overlap, lo_duty) |
| lodrv | lodrv | sf_hot_3v6 |  | schematic | duty_pct 50.005; overlap_ns 0.93; both_low_ns 0; ilo_ua 0.027489 | met on the schematic (lo_overlap, lo_duty) |
| lodrv | lodrv | sf_cold_3v0 |  | schematic | duty_pct 50.005; overlap_ns 0.74; both_low_ns 0; ilo_ua 0.020689 | met on the schematic (lo_overlap, lo_duty) |
| lodrv | lodrv | fs_hot_3v6 |  | schematic | duty_pct 50.006; overlap_ns 0.93; both_low_ns 0; ilo_ua 0.027477 | met on the schematic (lo_overlap, lo_duty) |
| lodrv | lodrv | fs_cold_3v0 |  | schematic | duty_pct 50.005; overlap_ns 0.74; both_low_ns 0; ilo_ua 0.020747 | met on the schematic (lo_overlap, lo_duty) |
| gilbert | gilbert_op | ss_cold_fastrc |  | schematic | out_39_mv 95.381; gain 2.4459; lin_err_pct 0.084866; tail_margin_mv 273.86; in_ratio 0.983; ivdda_ua 48.677 | met on the schematic (gilbert_tail) |
| gilbert | gilbert_op | ff_hot_3v0_slowrc |  | schematic | out_39_mv 99.035; gain 2.5395; lin_err_pct 0.068861; tail_margin_mv 354.35; in_ratio 0.98269; ivdda_ua 49.537 | met on the schematic (gilbert_tail) |
| accouple | coupler | ss_cold_fastrc |  | schematic | c1_gain 0.97061; c2_gain 0.96682; c1_hp_hz 0.00011017; c2_hp_hz 8.4869e-05 | met on the schematic (coupler_c1, coupler_c2) |
| accouple | coupler | ff_hot_3v0_slowrc |  | schematic | c1_gain 0.97541; c2_gain 0.96987; c1_hp_hz 1.7684; c2_hp_hz 1.758 | met on the schematic (coupler_c1, coupler_c2) |
| tia | tia_loop | ss_cold_fastrc |  | extracted by Magic | dm_pm_deg 68.48; cm_pm_deg 70.13; dm_fc_mhz 15.016; cm_fc_mhz 0.7334 | met on the schematic (tia_pm, tia_cm_pm) |
| tia | tia_loop | ff_hot_3v0_slowrc |  | extracted by Magic | dm_pm_deg 71.05; cm_pm_deg 73.41; dm_fc_mhz 10.497; cm_fc_mhz 0.4822 | met on the schematic (tia_pm, tia_cm_pm) |
| tia | tia_noise | ss_cold_fastrc |  | extracted by Magic | in_pa 0.63581; zt_kohm 68.246 | met on the schematic (noise) |
| tia | tia_noise | ff_hot_3v0_slowrc |  | extracted by Magic | in_pa 0.70367; zt_kohm 85.025 | met on the schematic (noise) |

54 runs, 0 failed.
