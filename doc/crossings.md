# Crossings

CI runs every bench at the three corners of the specification: tt, slow_cold (ss, 1.62 V, -10 C, high resistors and capacitors) and fast_hot (ff, 1.98 V, 85 C, low resistors and capacitors). Those corners put every slow or fast parameter on the same side. The crossings mix them where the specification's ranges allow it, because a block can fail where its transistors and its passives pull apart or where a fast process meets a low supply. CI runs every block bench once at each crossing, and a row once met there fails CI when it is missed, like any other row.

| Crossing | Process | Supply, V | Temperature, C | Resistors and capacitors |
|---|---|---|---|---|
| `slow_cold_typical_rc` | ss | 1.62 | -10 | typical |
| `fast_hot_low_supply` | ff | 1.62 | 85 | low |
| `slow_low_rc` | ss | 1.62 | -10 | low |
| `fast_high_rc` | ff | 1.98 | 85 | high |

The crossings have their own configuration, `signoff/crossings.toml`, which CI runs whole with `signoff run` beside the channel's. It lists the cells, the block benches and the project's rows on those benches. It does not include the locked limits, whose corners are the three above, so every row that a crossing must meet is written in it again. A row that is not met yet is listed in `signoff/pending` under `crossings:spec:`.

## Running it

`make crossings` netlists the schematics and runs every bench of the configuration at every crossing, two simulations at a time, with `signoff sim`. It prints each figure and each row that is not met, and rewrites the results below with the commit and date of the run. The target fails when a row is not met, after the record is written. You can run fewer crossings while you work, for example `make crossings CROSSINGS=fast_hot_low_supply`. A run at all four crossings takes a few minutes, most of it in the `loops` bench.

To add a bench, add its `[[bench]]` entry to `signoff/crossings.toml`, and its rows if it has any. A bench without a row is still run, and its figures are recorded.

The core is simulated from its extraction, except in `bias` and `cgm_start`, which rebuild it from its schematic sub-blocks to read device operating points. The status column says "on the schematic" because the other cells of each bench are schematics.

## Results

Run on commit b58ca21, 2026-12-24 07:05 UTC, at slow_cold_typical_rc, fast_hot_low_supply, slow_low_rc, fast_high_rc. 5 of 21 rows were not met.

| Row | Limit | slow_cold_typical_rc | fast_hot_low_supply | slow_low_rc | fast_high_rc | Status |
|---|---|---|---|---|---|---|
| `tail_current` | at least 39.6, at most 40.4 uA | 40.073 | 39.813 | 40.049 | 39.854 | met on the schematic (worst at fast_hot_low_supply) |
| `tail_ref_ratio` | at least 121.65, at most 125.35 | 123.88 | 123.67 | 123.83 | 123.8 | met on the schematic (worst at slow_cold_typical_rc) |
| `tail_ref_ratio_refgen` | at least 121.65, at most 125.35 | 124.03 | 124.01 | 124.03 | 123.98 | met on the schematic (worst at slow_low_rc) |
| `ref_inj_ratio` | at least 1.98, at most 2.02 | 1.9999 | 2 | 1.9999 | 2 | met on the schematic (worst at slow_low_rc) |
| `comparator_noise` | at most 200 uV rms | 127.62 | 187.84 | 143.75 | 149.78 | met on the schematic (worst at fast_hot_low_supply) |
| `pm_differential` | at least 55 deg | 70.993 | 60.495 | 70.124 | 61.476 | met on the schematic (worst at fast_hot_low_supply) |
| `pm_drain_cm` | at least 55 deg | 77.39 | 74.178 | 76.067 | 75.963 | met on the schematic (worst at fast_hot_low_supply) |
| `pm_output_cm` | at least 55 deg | 86.387 | 83.306 | 86.374 | 83.579 | met on the schematic (worst at fast_hot_low_supply) |
| `drain_cm_error` | at least -15, at most 15 mV | 0.29634 | 3.144 | 2.0942 | 4.8349 | met on the schematic (worst at fast_high_rc) |
| `ota_swing_low` | at most 0.32 V | 0.17916 | 0.23256 | 0.050501 | 0.24119 | met on the schematic (worst at fast_high_rc) |
| `ota_swing_high` | at least 1.28 V | 1.2959 | 1.1894 | 1.2893 | 1.5364 | missed on the schematic (worst at fast_hot_low_supply) |
| `ota_lag` | at least -6, at most 6 ns | 14.339 | 5.3076 | 14.63 | -13.68 | missed on the schematic (worst at slow_low_rc) |
| `pm_vg_buffer` | at least 55 deg | 87.104 | 84.722 | 87.914 | 82.355 | met on the schematic (worst at fast_high_rc) |
| `pm_vcm_buffer` | at least 55 deg | 88.717 | 88.039 | 88.45 | 88.551 | met on the schematic (worst at fast_hot_low_supply) |
| `ota_gain_mid` | at least 66 dB | 68.659 | 69.127 | 68.488 | 72.753 | met on the schematic (worst at slow_low_rc) |
| `ota_gain_ends` | at least 60 dB | 65.851 | 54.462 | 66.209 | 71.847 | missed on the schematic (worst at fast_hot_low_supply) |
| `output_cm_error_ends` | at most 50 mV | 12.591 | 10.222 | 10.666 | 18.729 | met on the schematic (worst at fast_high_rc) |
| `integrator_loss` | at most 0.5 % | 0.4667 | 0.60239 | 0.63987 | 0.20378 | missed on the schematic (worst at slow_low_rc) |
| `stack_margin` | at least 50 mV | 51.984 | 42.655 | 34.045 | 9.0851 | missed on the schematic (worst at fast_high_rc) |
| `cgm_startup` | at most 10 us | 3.5581 | 1.9564 | 3.3559 | 1.349 | met on the schematic (worst at slow_cold_typical_rc) |
| `cgm_return_ratio_peak` | at most 0.9 | 0.8069 | 0.80387 | 0.80699 | 0.80978 | met on the schematic (worst at fast_high_rc) |

Every figure that the benches printed:

| Figure | slow_cold_typical_rc | fast_hot_low_supply | slow_low_rc | fast_high_rc |
|---|---|---|---|---|
| `bias.stack_margin_min_mv` | 51.984 | 42.655 | 34.045 | 9.0851 |
| `bias.stack_margin_core_min_mv` | 51.984 | 46.42 | 34.588 | 91.346 |
| `bias.margin_half_mv` | 168.69 | 112.22 | 126.07 | 244.22 |
| `bias.margin_tail_cascode_mv` | 202.72 | 55.245 | 222.07 | 9.0851 |
| `bias.margin_tail_sink_mv` | 52.41 | 42.655 | 34.306 | 104.63 |
| `bias.margin_return_mv` | 182.28 | 119.58 | 117.42 | 264.71 |
| `bias.margin_ota_top_mv` | 72.979 | 83.583 | 67.978 | 120.66 |
| `bias.margin_ota_pcascode_mv` | 622.63 | 622.33 | 658.33 | 828.58 |
| `bias.margin_ota_ncascode_mv` | 608.39 | 443.98 | 565.44 | 576.72 |
| `bias.margin_ota_sink_mv` | 63.043 | 77.669 | 61.513 | 91.346 |
| `bias.margin_dcm_tail_mv` | 124.28 | 104.29 | 88.257 | 235.07 |
| `bias.stack_margin_index` | 41 | 3 | 7 | 2 |
| `bias.vcm_v` | 0.78071 | 0.67432 | 0.73802 | 0.82128 |
| `bias.vg_v` | 1.293 | 1.1099 | 1.295 | 1.1298 |
| `bias.ms_v` | 0.4113 | 0.30071 | 0.41281 | 0.31775 |
| `bias.drain_cm_v` | 0.77951 | 0.67513 | 0.73861 | 0.82384 |
| `bias.output_cm_v` | 0.77017 | 0.66589 | 0.72954 | 0.80467 |
| `bias.return_gate_v` | 0.23228 | 0.35517 | 0.23136 | 0.71558 |
| `bias.replica_drain_v` | 0.41012 | 0.52748 | 0.38508 | 0.94771 |
| `bias.return_cascode_gate_v` | 0.38239 | 0.72865 | 0.46103 | 0.91699 |
| `bias.trim_gate_v` | 0.7085 | 0.97585 | 0.71554 | 1.3446 |
| `bias.ota_top_gate_v` | 0.94096 | 1.2351 | 0.92957 | 1.6174 |
| `bias.ota_cascode_gate_v` | 0.78674 | 1.0158 | 0.77602 | 1.3639 |
| `bias.ncascode_gate_v` | 0.72958 | 0.69495 | 0.73761 | 0.69333 |
| `bias.halves_vds_v` | 0.36821 | 0.37442 | 0.3258 | 0.50609 |
| `bias.tail_ua` | 40.073 | 39.813 | 40.049 | 39.854 |
| `bias.ibref_ua` | -1.2939 | -1.2878 | -1.2937 | -1.2876 |
| `bias.ibcmp_ua` | -5.392 | -5.3588 | -5.4678 | -5.2295 |
| `bias.tail_ref_ratio` | 123.88 | 123.67 | 123.83 | 123.8 |
| `bias.bias_supply_ua` | 32.998 | 33.731 | 33.254 | 33.953 |
| `bias.core_supply_ua` | 125.84 | 160.13 | 139.57 | 139.68 |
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
| `loops.drain_cm_error_mv` | 0.29634 | 3.144 | 2.0942 | 4.8349 |
| `loops.output_cm_error_mv` | -12.507 | -10.556 | -10.618 | -18.741 |
| `loops.ota_gain_rest_db` | 69.423 | 70.727 | 69.121 | 73.034 |
| `loops.swing_low_v` | 0.17916 | 0.23256 | 0.050501 | 0.24119 |
| `loops.swing_high_v` | 1.2959 | 1.1894 | 1.2893 | 1.5364 |
| `loops.ota_gain_mid_db` | 68.659 | 69.127 | 68.488 | 72.753 |
| `loops.mid_low_v` | 0.41818 | 0.31376 | 0.37739 | 0.45254 |
| `loops.mid_high_v` | 1.1182 | 1.0138 | 1.0774 | 1.1525 |
| `loops.ota_gain_ends_db` | 65.851 | 54.462 | 66.209 | 71.847 |
| `loops.output_cm_error_ends_mv` | 12.591 | 10.222 | 10.666 | 18.729 |
| `loops.ends_low_v` | 0.28812 | 0.1841 | 0.24735 | 0.32255 |
| `loops.ends_high_v` | 1.2481 | 1.1441 | 1.2074 | 1.2825 |
| `loops.fu` | 2.6206e+05 to 4.5466e+06 | 1.6352e+05 to 5.3373e+06 | 2.463e+05 to 5.5191e+06 | 1.646e+05 to 3.8369e+06 |
| `loops.pu` | -109.01 to -53.052 | -119.5 to -65.184 | -109.88 to -55.204 | -118.52 to -57.308 |
| `loops.pm_diff_reset_deg` | 89.539 | 90.365 | 91.144 | 116.19 |
| `loops.pm_diff_integrate_deg` | 70.993 | 60.495 | 70.124 | 61.476 |
| `loops.pm_diff_deintegrate_deg` | 75.772 | 63.372 | 74.147 | 66.737 |
| `loops.pm_output_cm_reset_deg` | 86.387 | 83.306 | 86.374 | 83.579 |
| `loops.pm_output_cm_integrate_deg` | 124.17 | 114.41 | 124.8 | 121.1 |
| `loops.pm_output_cm_deintegrate_deg` | 87.57 | 92.118 | 87.551 | 85.066 |
| `loops.pm_drain_cm_short_deg` | 77.391 | 74.178 | 76.068 | 75.963 |
| `loops.pm_drain_cm_int_deg` | 126.95 | 114.82 | 122.54 | 122.69 |
| `loops.pm_diff_deg` | 70.993 | 60.495 | 70.124 | 61.476 |
| `loops.pm_output_cm_deg` | 86.387 | 83.306 | 86.374 | 83.579 |
| `loops.pm_drain_cm_deg` | 77.39 | 74.178 | 76.067 | 75.963 |
| `loops.fu_diff_reset_mhz` | 4.5466 | 5.3373 | 5.5191 | 3.3119 |
| `loops.fu_diff_integrate_mhz` | 3.4302 | 4.1704 | 4.1992 | 3.1356 |
| `loops.fu_diff_deintegrate_mhz` | 4.2643 | 5.117 | 5.2316 | 3.8369 |
| `loops.fu_output_cm_integrate_mhz` | 0.26206 | 0.55397 | 0.37915 | 0.38831 |
| `loops.fu_drain_cm_short_mhz` | 1.2081 | 0.96068 | 1.2149 | 0.91671 |
| `loops.fu_drain_cm_int_mhz` | 0.27605 | 0.16352 | 0.2463 | 0.1646 |
| `buffers.vg_v` | 1.2851 | 1.1151 | 1.2871 | 1.1425 |
| `buffers.vcm_v` | 0.78218 | 0.68199 | 0.7401 | 0.83167 |
| `buffers.tail_ua` | 40.071 | 39.817 | 40.046 | 39.864 |
| `buffers.fu_vg` | 3.7758e+06 | 3.0276e+06 | 3.6209e+06 | 3.2939e+06 |
| `buffers.phase_vg` | -92.896 | -95.278 | -92.086 | -97.645 |
| `buffers.dc_gain_vg_db` | 31.285 | 32.312 | 31.275 | 32.865 |
| `buffers.fu_vg_mhz` | 3.7758 | 3.0276 | 3.6209 | 3.2939 |
| `buffers.fu_vcm` | 2.6328e+06 | 2.4062e+06 | 2.976e+06 | 1.9217e+06 |
| `buffers.phase_vcm` | -91.283 | -91.961 | -91.55 | -91.449 |
| `buffers.dc_gain_vcm_db` | 36.273 | 36.172 | 36.283 | 36.346 |
| `buffers.fu_vcm_mhz` | 2.6328 | 2.4062 | 2.976 | 1.9217 |
| `buffers.pm_vg_deg` | 87.104 | 84.722 | 87.914 | 82.355 |
| `buffers.pm_vcm_deg` | 88.717 | 88.039 | 88.45 | 88.551 |
| `lag.v0` | 1.6793e-12 | -1.0601e-12 | 3.6625e-12 | 1.7163e-12 |
| `lag.v1` | 0.012843 | 0.014577 | 0.014439 | 0.011825 |
| `lag.v2` | 0.038902 | 0.043886 | 0.043746 | 0.035157 |
| `lag.ota_lag_ns` | 14.339 | 5.3076 | 14.63 | -13.68 |
| `lag.ramp_mv_per_us` | 13.03 | 14.655 | 14.654 | 11.666 |
| `loss.h0` | -0.0047475 | -0.0050902 | -0.0052219 | -0.0043146 |
| `loss.h1` | -0.41974 | -0.47116 | -0.47113 | -0.37687 |
| `loss.d0` | -0.0047495 | -0.0051217 | -0.0052004 | -0.0044141 |
| `loss.d1` | -0.42169 | -0.47402 | -0.4741 | -0.37774 |
| `loss.step_h_mv` | -415 | -466.07 | -465.9 | -372.56 |
| `loss.step_d_mv` | -416.94 | -468.89 | -468.9 | -373.32 |
| `loss.loss_pct` | 0.4667 | 0.60239 | 0.63987 | 0.20378 |
| `cgm_start.cgm_return_ratio` | 0.8069 | 0.80387 | 0.80699 | 0.80978 |
| `cgm_start.cgm_return_ratio_dc` | 0.42325 | 0.41213 | 0.42737 | 0.39073 |
| `cgm_start.vfinal` | 1.62 | 1.62 | 1.62 | 1.98 |
| `cgm_start.t90` | 1.8e-06 | 1.8e-06 | 1.8e-06 | 1.8e-06 |
| `cgm_start.vn_final` | 0.48793 | 0.40364 | 0.49483 | 0.39189 |
| `cgm_start.vn_err_end` | 7.9161e-09 | 1.4103e-08 | 3.3136e-08 | 3.0405e-08 |
| `cgm_start.t_settle` | 5.3581e-06 | 3.7564e-06 | 5.1559e-06 | 3.149e-06 |
| `cgm_start.settle_us` | 3.5581 | 1.9564 | 3.3559 | 1.349 |
| `cgm_start.cgm_vn_v` | 0.48793 | 0.40364 | 0.49483 | 0.39189 |
