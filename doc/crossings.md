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

## Results

Run on commit 5bdd85f with uncommitted changes, 2026-12-24 03:05 UTC, at slow_cold_typical_rc, fast_hot_low_supply, slow_low_rc, fast_high_rc. 5 of 21 rows were not met.

| Row | Limit | slow_cold_typical_rc | fast_hot_low_supply | slow_low_rc | fast_high_rc | Status |
|---|---|---|---|---|---|---|
| `tail_current` | at least 39.6, at most 40.4 uA | 40.073 | 39.813 | 40.049 | 39.854 | met on the schematic (worst at fast_hot_low_supply) |
| `tail_ref_ratio` | at least 121.65, at most 125.35 | 123.88 | 123.67 | 123.83 | 123.8 | met on the schematic (worst at slow_cold_typical_rc) |
| `tail_ref_ratio_refgen` | at least 121.65, at most 125.35 | 124.03 | 124.01 | 124.03 | 123.98 | met on the schematic (worst at slow_low_rc) |
| `ref_inj_ratio` | at least 1.98, at most 2.02 | 1.9999 | 2 | 1.9999 | 2 | met on the schematic (worst at slow_low_rc) |
| `comparator_noise` | at most 200 uV rms | 127.62 | 187.84 | 143.75 | 149.78 | met on the schematic (worst at fast_hot_low_supply) |
| `pm_differential` | at least 55 deg | 72.035 | 60.507 | 71.007 | 62.035 | met on the schematic (worst at fast_hot_low_supply) |
| `pm_drain_cm` | at least 55 deg | 76.882 | 73.684 | 75.356 | 76.477 | met on the schematic (worst at fast_hot_low_supply) |
| `pm_output_cm` | at least 55 deg | 87.412 | 83.962 | 87.338 | 84.315 | met on the schematic (worst at fast_hot_low_supply) |
| `drain_cm_error` | at least -15, at most 15 mV | -2.3039 | -4.0031 | -3.6724 | -0.65687 | met on the schematic (worst at fast_hot_low_supply) |
| `ota_swing_low` | at most 0.32 V | 0.1782 | 0.23264 | 0.050126 | 0.24134 | met on the schematic (worst at fast_high_rc) |
| `ota_swing_high` | at least 1.28 V | 1.2943 | 1.1839 | 1.2869 | 1.5316 | missed on the schematic (worst at fast_hot_low_supply) |
| `ota_lag` | at least -6, at most 6 ns | 7.7323 | 0.77521 | 9.0512 | -18.698 | missed on the schematic (worst at fast_high_rc) |
| `pm_vg_buffer` | at least 55 deg | 87.167 | 84.545 | 87.855 | 82.356 | met on the schematic (worst at fast_high_rc) |
| `pm_vcm_buffer` | at least 55 deg | 88.723 | 88.044 | 88.459 | 88.553 | met on the schematic (worst at fast_hot_low_supply) |
| `ota_gain_mid` | at least 66 dB | 68.385 | 69.231 | 68.22 | 72.759 | met on the schematic (worst at slow_low_rc) |
| `ota_gain_ends` | at least 60 dB | 65.495 | 54.617 | 65.961 | 71.862 | missed on the schematic (worst at fast_hot_low_supply) |
| `output_cm_error_ends` | at most 50 mV | 11.158 | 8.4509 | 8.8845 | 17.429 | met on the schematic (worst at fast_high_rc) |
| `integrator_loss` | at most 0.5 % | 0.47255 | 0.66465 | 0.6778 | 0.23391 | missed on the schematic (worst at slow_low_rc) |
| `stack_margin` | at least 50 mV | 24.973 | 42.653 | 31.21 | 9.0745 | missed on the schematic (worst at fast_high_rc) |
| `cgm_startup` | at most 10 us | 3.466 | 1.7945 | 3.2164 | 1.2951 | met on the schematic (worst at slow_cold_typical_rc) |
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
| `loops.drain_cm_error_mv` | -2.3039 | -4.0031 | -3.6724 | -0.65687 |
| `loops.output_cm_error_mv` | -11.074 | -8.7607 | -8.8361 | -17.438 |
| `loops.ota_gain_rest_db` | 69.143 | 70.839 | 68.858 | 73.047 |
| `loops.swing_low_v` | 0.1782 | 0.23264 | 0.050126 | 0.24134 |
| `loops.swing_high_v` | 1.2943 | 1.1839 | 1.2869 | 1.5316 |
| `loops.ota_gain_mid_db` | 68.385 | 69.231 | 68.22 | 72.759 |
| `loops.mid_low_v` | 0.41962 | 0.31556 | 0.37917 | 0.45384 |
| `loops.mid_high_v` | 1.1196 | 1.0156 | 1.0792 | 1.1538 |
| `loops.ota_gain_ends_db` | 65.495 | 54.617 | 65.961 | 71.862 |
| `loops.output_cm_error_ends_mv` | 11.158 | 8.4509 | 8.8845 | 17.429 |
| `loops.ends_low_v` | 0.28955 | 0.18587 | 0.24913 | 0.32385 |
| `loops.ends_high_v` | 1.2496 | 1.1459 | 1.2091 | 1.2838 |
| `loops.fu` | 2.6131e+05 to 5.3412e+06 | 1.5325e+05 to 6.3245e+06 | 2.334e+05 to 6.5551e+06 | 1.6729e+05 to 4.3828e+06 |
| `loops.pu` | -107.96 to -50.307 | -119.49 to -68.748 | -108.99 to -54.092 | -117.97 to -59.759 |
| `loops.pm_diff_reset_deg` | 90.704 | 89.692 | 91.91 | 116.28 |
| `loops.pm_diff_integrate_deg` | 72.035 | 60.507 | 71.007 | 62.035 |
| `loops.pm_diff_deintegrate_deg` | 77.338 | 63.051 | 75.361 | 67.508 |
| `loops.pm_output_cm_reset_deg` | 87.412 | 83.962 | 87.338 | 84.315 |
| `loops.pm_output_cm_integrate_deg` | 129.69 | 110.69 | 125.91 | 120.24 |
| `loops.pm_output_cm_deintegrate_deg` | 90.433 | 95.385 | 90.398 | 87.388 |
| `loops.pm_drain_cm_short_deg` | 76.882 | 73.684 | 75.356 | 76.477 |
| `loops.pm_drain_cm_int_deg` | 123.86 | 111.25 | 118.44 | 120.2 |
| `loops.pm_diff_deg` | 72.035 | 60.507 | 71.007 | 62.035 |
| `loops.pm_output_cm_deg` | 87.412 | 83.962 | 87.338 | 84.315 |
| `loops.pm_drain_cm_deg` | 76.882 | 73.684 | 75.356 | 76.477 |
| `loops.fu_diff_reset_mhz` | 5.3412 | 6.3245 | 6.5551 | 3.8752 |
| `loops.fu_diff_integrate_mhz` | 3.9181 | 4.771 | 4.8308 | 3.5337 |
| `loops.fu_diff_deintegrate_mhz` | 4.9388 | 5.9553 | 6.1201 | 4.3827 |
| `loops.fu_output_cm_integrate_mhz` | 0.33963 | 0.68247 | 0.53285 | 0.48264 |
| `loops.fu_drain_cm_short_mhz` | 1.2287 | 0.93299 | 1.2173 | 0.95178 |
| `loops.fu_drain_cm_int_mhz` | 0.26131 | 0.15325 | 0.2334 | 0.16729 |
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
| `lag.v0` | 6.273e-16 | -1.5957e-16 | 2.4624e-16 | -2.6559e-16 |
| `lag.v1` | 0.013507 | 0.015384 | 0.015255 | 0.012357 |
| `lag.v2` | 0.04073 | 0.046176 | 0.046044 | 0.036618 |
| `lag.ota_lag_ns` | 7.7323 | 0.77521 | 9.0512 | -18.698 |
| `lag.ramp_mv_per_us` | 13.612 | 15.396 | 15.395 | 12.13 |
| `loss.h0` | -0.003878 | -0.0041014 | -0.0042326 | -0.0033981 |
| `loss.h1` | -0.43742 | -0.49351 | -0.49353 | -0.39068 |
| `loss.d0` | -0.0039321 | -0.0041686 | -0.0042932 | -0.0034956 |
| `loss.d1` | -0.43953 | -0.49685 | -0.49693 | -0.39168 |
| `loss.step_h_mv` | -433.54 | -489.4 | -489.3 | -387.28 |
| `loss.step_d_mv` | -435.6 | -492.68 | -492.64 | -388.19 |
| `loss.loss_pct` | 0.47255 | 0.66465 | 0.6778 | 0.23391 |
| `cgm_start.cgm_return_ratio` | 0.8069 | 0.80387 | 0.80699 | 0.80978 |
| `cgm_start.cgm_return_ratio_dc` | 0.42325 | 0.41213 | 0.42737 | 0.39073 |
| `cgm_start.vfinal` | 1.62 | 1.62 | 1.62 | 1.98 |
| `cgm_start.t90` | 1.8e-06 | 1.8e-06 | 1.8e-06 | 1.8e-06 |
| `cgm_start.vn_final` | 0.48999 | 0.40613 | 0.49699 | 0.3942 |
| `cgm_start.vn_err_end` | 2.1592e-08 | 1.6893e-08 | 1.507e-08 | 3.3429e-08 |
| `cgm_start.t_settle` | 5.266e-06 | 3.5945e-06 | 5.0164e-06 | 3.0951e-06 |
| `cgm_start.settle_us` | 3.466 | 1.7945 | 3.2164 | 1.2951 |
| `cgm_start.cgm_vn_v` | 0.48999 | 0.40613 | 0.49699 | 0.3942 |
