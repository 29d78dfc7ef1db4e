# Crossings

CI runs every bench at the three corners of the specification: tt, slow_cold (ss, 1.62 V, -10 C, high resistors and capacitors) and fast_hot (ff, 1.98 V, 85 C, low resistors and capacitors). Those corners put every slow or fast parameter on the same side. The crossings mix them where the specification's ranges allow it, and each block bench is run once at each crossing outside CI, because a block can fail where its transistors and its passives pull apart or where a fast process meets a low supply.

| Crossing | Process | Supply, V | Temperature, C | Resistors and capacitors |
|---|---|---|---|---|
| `slow_cold_typical_rc` | ss | 1.62 | -10 | typical |
| `fast_hot_low_supply` | ff | 1.62 | 85 | low |
| `slow_low_rc` | ss | 1.62 | -10 | low |
| `fast_high_rc` | ff | 1.98 | 85 | high |

The crossings have their own configuration, `crossings/crossings.toml`, which CI never runs. It lists the cells, the block benches and the project's rows on those benches. It does not include the locked limits, whose corners are the three above, so every row that a crossing must meet is written in it again.

## Running it

`make crossings` netlists the schematics and runs every bench of the configuration at every crossing, two simulations at a time, with `signoff sim`. It prints each figure and each row that is not met, and rewrites the results below with the commit and date of the run. The target fails when a row is not met, after the record is written. You can run fewer crossings while you work, for example `make crossings CROSSINGS=fast_hot_low_supply`. A run at all four crossings takes a few minutes, most of it in the `loops` bench.

To add a bench, add its `[[bench]]` entry to `crossings/crossings.toml`, and its rows if it has any. A bench without a row is still run, and its figures are recorded.

The core is simulated from its extraction, except in `bias` and `cgm_start`, which rebuild it from its schematic sub-blocks to read device operating points. The status column says "on the schematic" because the other cells of each bench are schematics.

## Results

Run on commit b63270d, 2026-12-24 04:10 UTC, at slow_cold_typical_rc, fast_hot_low_supply, slow_low_rc, fast_high_rc. 5 of 21 rows were not met.

| Row | Limit | slow_cold_typical_rc | fast_hot_low_supply | slow_low_rc | fast_high_rc | Status |
|---|---|---|---|---|---|---|
| `tail_current` | at least 39.6, at most 40.4 uA | 40.073 | 39.813 | 40.049 | 39.854 | met on the schematic (worst at fast_hot_low_supply) |
| `tail_ref_ratio` | at least 121.65, at most 125.35 | 123.88 | 123.67 | 123.83 | 123.8 | met on the schematic (worst at slow_cold_typical_rc) |
| `tail_ref_ratio_refgen` | at least 121.65, at most 125.35 | 124.03 | 124.01 | 124.03 | 123.98 | met on the schematic (worst at slow_low_rc) |
| `ref_inj_ratio` | at least 1.98, at most 2.02 | 1.9999 | 2 | 1.9999 | 2 | met on the schematic (worst at slow_low_rc) |
| `comparator_noise` | at most 200 uV rms | 127.62 | 187.84 | 143.75 | 149.78 | met on the schematic (worst at fast_hot_low_supply) |
| `pm_differential` | at least 55 deg | 71.137 | 60.714 | 70.316 | 61.611 | met on the schematic (worst at fast_hot_low_supply) |
| `pm_drain_cm` | at least 55 deg | 76.96 | 74.141 | 75.842 | 76.236 | met on the schematic (worst at fast_hot_low_supply) |
| `pm_output_cm` | at least 55 deg | 87.3 | 84.192 | 87.29 | 84.405 | met on the schematic (worst at fast_hot_low_supply) |
| `drain_cm_error` | at least -15, at most 15 mV | -0.81269 | -1.5738 | -2.2213 | 1.6297 | met on the schematic (worst at slow_low_rc) |
| `ota_swing_low` | at most 0.32 V | 0.1767 | 0.23179 | 0.051642 | 0.24086 | met on the schematic (worst at fast_high_rc) |
| `ota_swing_high` | at least 1.28 V | 1.2996 | 1.1909 | 1.2927 | 1.5378 | missed on the schematic (worst at fast_hot_low_supply) |
| `ota_lag` | at least -6, at most 6 ns | 14.685 | 5.5768 | 14.95 | -13.412 | missed on the schematic (worst at slow_low_rc) |
| `pm_vg_buffer` | at least 55 deg | 87.167 | 84.545 | 87.855 | 82.356 | met on the schematic (worst at fast_high_rc) |
| `pm_vcm_buffer` | at least 55 deg | 88.723 | 88.044 | 88.459 | 88.553 | met on the schematic (worst at fast_hot_low_supply) |
| `ota_gain_mid` | at least 66 dB | 68.076 | 69.008 | 67.891 | 72.486 | met on the schematic (worst at slow_low_rc) |
| `ota_gain_ends` | at least 60 dB | 65.434 | 54.481 | 65.762 | 71.623 | missed on the schematic (worst at fast_hot_low_supply) |
| `output_cm_error_ends` | at most 50 mV | 12.519 | 9.8718 | 10.344 | 18.562 | met on the schematic (worst at fast_high_rc) |
| `integrator_loss` | at most 0.5 % | 0.48093 | 0.66098 | 0.69624 | 0.20937 | missed on the schematic (worst at slow_low_rc) |
| `stack_margin` | at least 50 mV | 24.973 | 42.653 | 31.21 | 9.0745 | missed on the schematic (worst at fast_high_rc) |
| `cgm_startup` | at most 10 us | 3.5482 | 1.9546 | 3.3616 | 1.3495 | met on the schematic (worst at slow_cold_typical_rc) |
| `cgm_return_ratio_peak` | at most 0.9 | 0.8069 | 0.80387 | 0.80699 | 0.80978 | met on the schematic (worst at fast_high_rc) |

Every figure that the benches printed:

| Figure | slow_cold_typical_rc | fast_hot_low_supply | slow_low_rc | fast_high_rc |
|---|---|---|---|---|
| `bias.stack_margin_min_mv` | 24.973 | 42.653 | 31.21 | 9.0745 |
| `bias.stack_margin_core_min_mv` | 63.043 | 46.458 | 53.043 | 91.346 |
| `bias.margin_half_mv` | 167.6 | 107.41 | 121.81 | 241 |
| `bias.margin_tail_cascode_mv` | 202.72 | 55.197 | 222.04 | 9.0745 |
| `bias.margin_tail_sink_mv` | 52.41 | 42.653 | 34.306 | 104.63 |
| `bias.margin_return_mv` | 106.37 | 46.458 | 53.043 | 166.95 |
| `bias.margin_ota_top_mv` | 72.979 | 83.583 | 67.978 | 120.66 |
| `bias.margin_ota_pcascode_mv` | 622.63 | 622.33 | 658.33 | 828.58 |
| `bias.margin_ota_ncascode_mv` | 608.39 | 443.98 | 565.44 | 576.72 |
| `bias.margin_ota_sink_mv` | 63.043 | 77.669 | 61.513 | 91.346 |
| `bias.margin_dcm_tail_mv` | 123.81 | 102.24 | 86.441 | 233.65 |
| `bias.stack_margin_index` | 6 | 3 | 7 | 2 |
| `bias.vcm_v` | 0.78071 | 0.67432 | 0.73802 | 0.82128 |
| `bias.vg_v` | 1.293 | 1.1099 | 1.295 | 1.1298 |
| `bias.ms_v` | 0.4113 | 0.30066 | 0.41277 | 0.31774 |
| `bias.drain_cm_v` | 0.77841 | 0.67032 | 0.73435 | 0.82062 |
| `bias.output_cm_v` | 0.77017 | 0.66589 | 0.72954 | 0.80467 |
| `bias.return_gate_v` | 0.23178 | 0.35431 | 0.23096 | 0.7158 |
| `bias.return_cascode_gate_v` | 0.4742 | 0.81696 | 0.53927 | 1.0351 |
| `bias.trim_gate_v` | 0.70497 | 0.95691 | 0.69952 | 1.33 |
| `bias.ota_top_gate_v` | 0.94096 | 1.2351 | 0.92957 | 1.6174 |
| `bias.ota_cascode_gate_v` | 0.78674 | 1.0158 | 0.77602 | 1.3639 |
| `bias.ncascode_gate_v` | 0.72958 | 0.69495 | 0.73761 | 0.69333 |
| `bias.halves_vds_v` | 0.36711 | 0.36966 | 0.32157 | 0.50288 |
| `bias.tail_ua` | 40.073 | 39.813 | 40.049 | 39.854 |
| `bias.ibref_ua` | -1.2939 | -1.2878 | -1.2937 | -1.2876 |
| `bias.ibcmp_ua` | -5.392 | -5.3588 | -5.4678 | -5.2295 |
| `bias.tail_ref_ratio` | 123.88 | 123.67 | 123.83 | 123.8 |
| `bias.bias_supply_ua` | 36.697 | 37.423 | 36.933 | 37.636 |
| `bias.core_supply_ua` | 125.81 | 160.02 | 139.45 | 139.61 |
| `bias.ota_supply_ua` | 77.494 | 111.72 | 91.164 | 90.279 |
| `refgen.ref_neg_na` | -322.5 | -322.54 | -322.5 | -322.62 |
| `refgen.ref_cm_neg_na` | -0.035369 | -0.034694 | -0.020496 | -0.040413 |
| `refgen.inj_na` | 161.26 | 161.27 | 161.25 | 161.31 |
| `refgen.idd_ua` | 1.8544 | 1.9714 | 1.8544 | 2.0758 |
| `refgen.ref_pos_na` | 322.5 | 322.54 | 322.5 | 322.62 |
| `refgen.ref_cm_pos_na` | -0.035369 | -0.034694 | -0.020496 | -0.040413 |
| `refgen.ref_asym_pct` | -3.1408e-05 | 6.7547e-05 | -5.5797e-05 | -9.5752e-07 |
| `refgen.ratio_ref_inj` | 1.9999 | 2 | 1.9999 | 2 |
| `refgen.ratio_tail_ref` | 124.03 | 124.01 | 124.03 | 123.98 |
| `refgen.ref_comp_neg_pct` | 0.023592 | 0.01306 | 0.010671 | 0.01007 |
| `refgen.inj_comp_pct` | 0.023586 | 0.013129 | 0.010987 | 0.0099859 |
| `refgen.ratio_ref_inj_low` | 1.9999 | 2 | 2 | 2 |
| `refgen.ratio_ref_inj_high` | 1.9999 | 1.9999 | 1.9999 | 2 |
| `refgen.ref_comp_pos_pct` | 0.023592 | 0.01306 | 0.010671 | 0.01007 |
| `refgen.cnt_on` | -3.225e-07 | -3.2254e-07 | -3.225e-07 | -3.2262e-07 |
| `refgen.t_on` | 6.0026e-06 | 6.0013e-06 | 6.0026e-06 | 6.001e-06 |
| `refgen.t_off` | 7.0008e-06 | 7.0006e-06 | 7.0008e-06 | 7.0005e-06 |
| `refgen.settle_on_ns` | 2.632 | 1.317 | 2.633 | 0.956 |
| `refgen.settle_off_ns` | 0.767 | 0.589 | 0.767 | 0.542 |
| `refgen.settle_ns` | 2.632 | 1.317 | 2.633 | 0.956 |
| `refgen.charge_on_fc` | 0.29452 | 0.52496 | 0.29444 | 0.548 |
| `refgen.charge_off_fc` | -0.3684 | -0.61869 | -0.3684 | -0.69495 |
| `comparator.pre_gain` | 8.3417 | 6.8238 | 7.2157 | 8.9407 |
| `comparator.pre_bw_hz` | 4.3023e+07 | 5.1515e+07 | 5.4527e+07 | 3.3143e+07 |
| `comparator.pre_phase` | -0.026721 | -0.023552 | -0.021912 | -0.034067 |
| `comparator.lag_ns` | 4.2527 | 3.7485 | 3.4874 | 5.4219 |
| `comparator.noise_uv` | 127.62 | 187.84 | 143.75 | 149.78 |
| `comparator.vdd_tran` | 1.62 | 1.62 | 1.62 | 1.98 |
| `comparator.t_up` | 5.0324e-06 | 5.0319e-06 | 5.0324e-06 | 5.0317e-06 |
| `comparator.edge_up` | 5.0314e-06 | 5.0314e-06 | 5.0314e-06 | 5.0314e-06 |
| `comparator.trip_up` | 2.8917e-05 | 2.8929e-05 | 2.8918e-05 | 2.8926e-05 |
| `comparator.t_down` | 1.2033e-05 | 1.2032e-05 | 1.2033e-05 | 1.2032e-05 |
| `comparator.edge_down` | 1.2031e-05 | 1.2031e-05 | 1.2031e-05 | 1.2031e-05 |
| `comparator.trip_down` | -2.8966e-05 | -2.8968e-05 | -2.8968e-05 | -2.8966e-05 |
| `comparator.trip_up_mv` | 0.028917 | 0.028929 | 0.028918 | 0.028926 |
| `comparator.trip_down_mv` | -0.028966 | -0.028968 | -0.028968 | -0.028966 |
| `comparator.trip_mid_mv` | -2.496e-05 | -1.9835e-05 | -2.496e-05 | -1.9855e-05 |
| `comparator.trip_hyst_mv` | 0.057883 | 0.057897 | 0.057886 | 0.057892 |
| `comparator.t_rise` | 1.6032e-05 | 1.6032e-05 | 1.6032e-05 | 1.6032e-05 |
| `comparator.edge_rise` | 1.6031e-05 | 1.6031e-05 | 1.6031e-05 | 1.6031e-05 |
| `comparator.t_fall` | 1.7032e-05 | 1.7032e-05 | 1.7032e-05 | 1.7032e-05 |
| `comparator.edge_fall` | 1.7031e-05 | 1.7031e-05 | 1.7031e-05 | 1.7031e-05 |
| `comparator.delay_rise_ns` | 0.6 | 0.43 | 0.61 | 0.3 |
| `comparator.delay_fall_ns` | 0.8 | 0.55 | 0.81 | 0.39 |
| `comparator.delay_ns` | 0.8 | 0.55 | 0.81 | 0.39 |
| `comparator.cmp_full_pos` | 1.62 | 1.62 | 1.62 | 1.98 |
| `comparator.cmp_full_neg` | 1.7926e-09 | 3.6332e-05 | 1.7926e-09 | 6.019e-05 |
| `comparator.full_scale_ok` | 1 | 1 | 1 | 1 |
| `comparator.kick_diff_uv` | 2.6952 | 5.2346 | 2.5727 | 5.9344 |
| `comparator.kick_cm_uv` | 56.284 | 78.812 | 64.805 | 92.96 |
| `comparator.idd_ua` | 19.39 | 19.966 | 19.411 | 20.501 |
| `loops.drain_cm_error_mv` | -0.81269 | -1.5738 | -2.2213 | 1.6297 |
| `loops.output_cm_error_mv` | -12.436 | -10.201 | -10.295 | -18.571 |
| `loops.ota_gain_rest_db` | 68.782 | 70.529 | 68.488 | 72.758 |
| `loops.swing_low_v` | 0.1767 | 0.23179 | 0.051642 | 0.24086 |
| `loops.swing_high_v` | 1.2996 | 1.1909 | 1.2927 | 1.5378 |
| `loops.ota_gain_mid_db` | 68.076 | 69.008 | 67.891 | 72.486 |
| `loops.mid_low_v` | 0.41825 | 0.31411 | 0.37771 | 0.45271 |
| `loops.mid_high_v` | 1.1183 | 1.0141 | 1.0777 | 1.1527 |
| `loops.ota_gain_ends_db` | 65.434 | 54.481 | 65.762 | 71.623 |
| `loops.output_cm_error_ends_mv` | 12.519 | 9.8718 | 10.344 | 18.562 |
| `loops.ends_low_v` | 0.28819 | 0.18445 | 0.24767 | 0.32272 |
| `loops.ends_high_v` | 1.2482 | 1.1444 | 1.2077 | 1.2827 |
| `loops.fu` | 2.3427e+05 to 4.5366e+06 | 1.5265e+05 to 5.3257e+06 | 2.3864e+05 to 5.5058e+06 | 1.6924e+05 to 3.8315e+06 |
| `loops.pu` | -108.86 to -52.995 | -119.29 to -63.791 | -109.68 to -52.107 | -118.39 to -55.416 |
| `loops.pm_diff_reset_deg` | 89.656 | 90.485 | 91.272 | 116.29 |
| `loops.pm_diff_integrate_deg` | 71.137 | 60.714 | 70.316 | 61.611 |
| `loops.pm_diff_deintegrate_deg` | 75.93 | 63.553 | 74.319 | 66.883 |
| `loops.pm_output_cm_reset_deg` | 87.3 | 84.192 | 87.29 | 84.405 |
| `loops.pm_output_cm_integrate_deg` | 127 | 116.21 | 127.89 | 124.58 |
| `loops.pm_output_cm_deintegrate_deg` | 90.975 | 95.594 | 91.088 | 87.9 |
| `loops.pm_drain_cm_short_deg` | 76.961 | 74.142 | 75.842 | 76.237 |
| `loops.pm_drain_cm_int_deg` | 124.64 | 113.43 | 120.41 | 121.88 |
| `loops.pm_diff_deg` | 71.137 | 60.714 | 70.316 | 61.611 |
| `loops.pm_output_cm_deg` | 87.3 | 84.192 | 87.29 | 84.405 |
| `loops.pm_drain_cm_deg` | 76.96 | 74.141 | 75.842 | 76.236 |
| `loops.fu_diff_reset_mhz` | 4.5366 | 5.3257 | 5.5058 | 3.3042 |
| `loops.fu_diff_integrate_mhz` | 3.4227 | 4.1539 | 4.1815 | 3.13 |
| `loops.fu_diff_deintegrate_mhz` | 4.2561 | 5.1074 | 5.2205 | 3.8315 |
| `loops.fu_output_cm_integrate_mhz` | 0.23427 | 0.53395 | 0.34911 | 0.3633 |
| `loops.fu_drain_cm_short_mhz` | 1.1909 | 0.9071 | 1.1796 | 0.92131 |
| `loops.fu_drain_cm_int_mhz` | 0.27152 | 0.15265 | 0.23864 | 0.16924 |
| `buffers.vg_v` | 1.2851 | 1.1151 | 1.2871 | 1.1425 |
| `buffers.vcm_v` | 0.78218 | 0.68199 | 0.7401 | 0.83167 |
| `buffers.tail_ua` | 40.071 | 39.817 | 40.046 | 39.864 |
| `buffers.fu_vg` | 3.763e+06 | 3.0144e+06 | 3.6082e+06 | 3.2819e+06 |
| `buffers.phase_vg` | -92.833 | -95.455 | -92.146 | -97.644 |
| `buffers.dc_gain_vg_db` | 31.285 | 32.312 | 31.275 | 32.865 |
| `buffers.fu_vg_mhz` | 3.763 | 3.0144 | 3.6082 | 3.2819 |
| `buffers.fu_vcm` | 2.6328e+06 | 2.4062e+06 | 2.976e+06 | 1.9217e+06 |
| `buffers.phase_vcm` | -91.277 | -91.956 | -91.541 | -91.447 |
| `buffers.dc_gain_vcm_db` | 36.273 | 36.172 | 36.283 | 36.346 |
| `buffers.fu_vcm_mhz` | 2.6328 | 2.4062 | 2.976 | 1.9217 |
| `buffers.pm_vg_deg` | 87.167 | 84.545 | 87.855 | 82.356 |
| `buffers.pm_vcm_deg` | 88.723 | 88.044 | 88.459 | 88.553 |
| `lag.v0` | 4.3163e-12 | 2.7879e-12 | -2.8671e-12 | 2.2944e-13 |
| `lag.v1` | 0.012831 | 0.014564 | 0.014425 | 0.011816 |
| `lag.v2` | 0.038874 | 0.043855 | 0.043714 | 0.035135 |
| `lag.ota_lag_ns` | 14.685 | 5.5768 | 14.95 | -13.412 |
| `lag.ramp_mv_per_us` | 13.022 | 14.645 | 14.644 | 11.659 |
| `loss.h0` | -0.0048348 | -0.0051899 | -0.0053176 | -0.0044106 |
| `loss.h1` | -0.41954 | -0.47071 | -0.47067 | -0.37677 |
| `loss.d0` | -0.0048413 | -0.0052331 | -0.005305 | -0.0045194 |
| `loss.d1` | -0.42155 | -0.47385 | -0.47392 | -0.37766 |
| `loss.step_h_mv` | -414.71 | -465.52 | -465.36 | -372.36 |
| `loss.step_d_mv` | -416.71 | -468.62 | -468.62 | -373.14 |
| `loss.loss_pct` | 0.48093 | 0.66098 | 0.69624 | 0.20937 |
| `cgm_start.cgm_return_ratio` | 0.8069 | 0.80387 | 0.80699 | 0.80978 |
| `cgm_start.cgm_return_ratio_dc` | 0.42325 | 0.41213 | 0.42737 | 0.39073 |
| `cgm_start.vfinal` | 1.62 | 1.62 | 1.62 | 1.98 |
| `cgm_start.t90` | 1.8e-06 | 1.8e-06 | 1.8e-06 | 1.8e-06 |
| `cgm_start.vn_final` | 0.48793 | 0.40364 | 0.49483 | 0.39189 |
| `cgm_start.vn_err_end` | 1.5153e-08 | 1.4145e-08 | 3.9273e-08 | 2.9424e-08 |
| `cgm_start.t_settle` | 5.3482e-06 | 3.7546e-06 | 5.1616e-06 | 3.1495e-06 |
| `cgm_start.settle_us` | 3.5482 | 1.9546 | 3.3616 | 1.3495 |
| `cgm_start.cgm_vn_v` | 0.48793 | 0.40364 | 0.49483 | 0.39189 |
