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

Run on commit ebff46f, 2026-12-25 13:07 UTC, at slow_cold_typical_rc, fast_hot_low_supply, slow_low_rc, fast_high_rc. 3 of 27 rows were not met.

| Row | Limit | slow_cold_typical_rc | fast_hot_low_supply | slow_low_rc | fast_high_rc | Status |
|---|---|---|---|---|---|---|
| `tail_current` | at least 39.6, at most 40.4 uA | 40.055 | 39.864 | 40.055 | 39.871 | met on the schematic (worst at fast_hot_low_supply) |
| `tail_ref_ratio` | at least 121.65, at most 125.35 | 123.82 | 123.82 | 123.82 | 123.84 | met on the schematic (worst at fast_high_rc) |
| `tail_ref_ratio_refgen` | at least 121.65, at most 125.35 | 124.03 | 124.01 | 124.03 | 123.98 | met on the schematic (worst at slow_low_rc) |
| `ref_inj_ratio` | at least 1.98, at most 2.02 | 1.9999 | 2 | 1.9999 | 2 | met on the schematic (worst at slow_low_rc) |
| `comparator_noise` | at most 200 uV rms | 127.62 | 187.84 | 143.75 | 149.78 | met on the schematic (worst at fast_hot_low_supply) |
| `pm_differential` | at least 55 deg | 66.773 | 57.847 | 64.025 | 63.911 | met on the schematic (worst at fast_hot_low_supply) |
| `pm_drain_cm` | at least 55 deg | 66.615 | 65.405 | 65.9 | 63.887 | met on the schematic (worst at fast_high_rc) |
| `pm_drain_cm_reset` | at least 55 deg | 66.615 | 65.406 | 65.9 | 63.887 | met on the schematic (worst at fast_high_rc) |
| `pm_drain_cm_deintegrate` | at least 55 deg | 66.615 | 65.405 | 65.9 | 63.887 | met on the schematic (worst at fast_high_rc) |
| `pm_output_cm` | at least 55 deg | 78.563 | 70.398 | 76.526 | 75.878 | met on the schematic (worst at fast_hot_low_supply) |
| `drain_cm_error` | at least -15, at most 15 mV | -7.2982 | -6.5292 | -9.3793 | 7.9386 | met on the schematic (worst at slow_low_rc) |
| `ota_swing_low` | at most 0.32 V | 0.1907 | 0.24632 | 0.1936 | 0.2383 | met on the schematic (worst at fast_hot_low_supply) |
| `ota_swing_high` | at least 1.28 V | 1.2882 | 1.1932 | 1.2794 | 1.5497 | missed on the schematic (worst at fast_hot_low_supply) |
| `ota_swing_low_margin` | at least 0 mV | 107.69 | 50.734 | 100.77 | 74.54 | met on the schematic (worst at fast_hot_low_supply) |
| `ota_swing_high_margin` | at least 0 mV | 29.856 | -63.848 | 25.082 | 276.81 | missed on the schematic (worst at fast_hot_low_supply) |
| `ota_lag` | at least -6, at most 6 ns | 5.0731 | 0.50567 | 4.4338 | -4.4135 | met on the schematic (worst at slow_cold_typical_rc) |
| `pm_vg_buffer` | at least 55 deg | 75.673 | 73.299 | 75.857 | 74.268 | met on the schematic (worst at fast_hot_low_supply) |
| `pm_vcm_buffer` | at least 55 deg | 88.771 | 88.067 | 88.51 | 88.577 | met on the schematic (worst at fast_hot_low_supply) |
| `ota_gain_mid` | at least 66 dB | 68.714 | 67.511 | 68.661 | 71.381 | met on the schematic (worst at fast_hot_low_supply) |
| `ota_gain_ends` | at least 60 dB | 65.283 | 54.916 | 64.852 | 70.398 | missed on the schematic (worst at fast_hot_low_supply) |
| `output_cm_error_ends` | at most 50 mV | 6.5503 | 11.37 | 5.3163 | 17.653 | met on the schematic (worst at fast_high_rc) |
| `integrator_loss` | at most 0.5 % | 0.17422 | 0.16148 | 0.15991 | 0.17427 | met on the schematic (worst at fast_high_rc) |
| `stack_margin` | at least 50 mV | 62.186 | 56.565 | 62.186 | 62.365 | met on the schematic (worst at fast_hot_low_supply) |
| `halves_vds` | at least 0.46 V | 0.50394 | 0.47772 | 0.49639 | 0.50329 | met on the schematic (worst at fast_hot_low_supply) |
| `drain_level` | at least 0.75, at most 0.85 V | 0.77509 | 0.77739 | 0.76758 | 0.81505 | met on the schematic (worst at slow_low_rc) |
| `cgm_startup` | at most 10 us | 2.3985 | 1.4868 | 2.3758 | 0.88921 | met on the schematic (worst at slow_cold_typical_rc) |
| `cgm_return_ratio_peak` | at most 0.9 | 0.71184 | 0.71297 | 0.71144 | 0.71492 | met on the schematic (worst at fast_high_rc) |

Every figure that the benches printed:

| Figure | slow_cold_typical_rc | fast_hot_low_supply | slow_low_rc | fast_high_rc |
|---|---|---|---|---|
| `bias.stack_margin_min_mv` | 62.186 | 56.565 | 62.186 | 62.365 |
| `bias.stack_margin_core_min_mv` | 65.354 | 63.127 | 65.354 | 64.821 |
| `bias.margin_half_mv` | 299.29 | 208.52 | 291.73 | 233.91 |
| `bias.margin_tail_cascode_mv` | 67.559 | 56.565 | 67.592 | 66.804 |
| `bias.margin_tail_sink_mv` | 62.186 | 60.386 | 62.186 | 62.365 |
| `bias.margin_return_mv` | 205.16 | 152.93 | 141.51 | 317.74 |
| `bias.margin_ota_top_mv` | 86.957 | 96.602 | 84.1 | 120.18 |
| `bias.margin_ota_pcascode_mv` | 597.5 | 497.45 | 593.19 | 847.03 |
| `bias.margin_ota_ncascode_mv` | 602.52 | 540.9 | 592.83 | 567.98 |
| `bias.margin_ota_sink_mv` | 75.301 | 90.1 | 76.136 | 90.69 |
| `bias.margin_dcm_tail_mv` | 123.3 | 194.59 | 117.96 | 224.3 |
| `bias.stack_margin_index` | 3 | 2 | 3 | 3 |
| `bias.vcm_v` | 0.78484 | 0.78798 | 0.77958 | 0.8105 |
| `bias.vg_v` | 1.1295 | 1.1197 | 1.1296 | 1.1343 |
| `bias.ms_v` | 0.27115 | 0.29966 | 0.27119 | 0.31175 |
| `bias.drain_cm_v` | 0.77509 | 0.77739 | 0.76758 | 0.81505 |
| `bias.output_cm_v` | 0.77936 | 0.7784 | 0.77518 | 0.79514 |
| `bias.return_gate_v` | 0.23258 | 0.35586 | 0.2322 | 0.71508 |
| `bias.replica_drain_v` | 0.40935 | 0.52662 | 0.38288 | 0.95061 |
| `bias.return_cascode_gate_v` | 0.35504 | 0.68676 | 0.43205 | 0.85297 |
| `bias.trim_gate_v` | 0.47984 | 0.67661 | 0.47156 | 1.1042 |
| `bias.ota_top_gate_v` | 0.93293 | 1.2268 | 0.91978 | 1.6178 |
| `bias.ota_cascode_gate_v` | 0.77037 | 1.007 | 0.75442 | 1.3852 |
| `bias.ncascode_gate_v` | 0.75175 | 0.71663 | 0.76402 | 0.69225 |
| `bias.halves_vds_v` | 0.50394 | 0.47772 | 0.49639 | 0.50329 |
| `bias.tail_ua` | 40.055 | 39.864 | 40.055 | 39.871 |
| `bias.ibref_ua` | -1.294 | -1.2878 | -1.294 | -1.2878 |
| `bias.ibcmp_ua` | -5.3597 | -5.3104 | -5.3597 | -5.3064 |
| `bias.tail_ref_ratio` | 123.82 | 123.82 | 123.82 | 123.84 |
| `bias.bias_supply_ua` | 37.311 | 37.373 | 37.321 | 37.468 |
| `bias.core_supply_ua` | 135.62 | 171.68 | 153.47 | 140.22 |
| `bias.ota_supply_ua` | 87.197 | 122.94 | 105.12 | 89.742 |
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
| `loops.drain_cm_error_mv` | -7.2982 | -6.5292 | -9.3793 | 7.9386 |
| `loops.output_cm_error_mv` | -6.4574 | -10.929 | -5.2125 | -17.663 |
| `loops.output_cm_v` | 0.77839 | 0.77705 | 0.77437 | 0.79284 |
| `loops.ota_gain_rest_db` | 69.545 | 70.465 | 69.564 | 71.635 |
| `loops.swing_low_v` | 0.1907 | 0.24632 | 0.1936 | 0.2383 |
| `loops.swing_high_v` | 1.2882 | 1.1932 | 1.2794 | 1.5497 |
| `loops.swing_low_margin_mv` | 107.69 | 50.734 | 100.77 | 74.54 |
| `loops.swing_high_margin_mv` | 29.856 | -63.848 | 25.082 | 276.81 |
| `loops.ota_gain_mid_db` | 68.714 | 67.511 | 68.661 | 71.381 |
| `loops.mid_low_v` | 0.42836 | 0.427 | 0.42434 | 0.44284 |
| `loops.mid_high_v` | 1.1284 | 1.127 | 1.1243 | 1.1428 |
| `loops.ota_gain_ends_db` | 65.283 | 54.916 | 64.852 | 70.398 |
| `loops.output_cm_error_ends_mv` | 6.5503 | 11.37 | 5.3163 | 17.653 |
| `loops.ends_low_v` | 0.29829 | 0.29661 | 0.29426 | 0.31285 |
| `loops.ends_high_v` | 1.2583 | 1.2566 | 1.2543 | 1.2728 |
| `loops.fu` | 1.0045e+05 to 5.5876e+06 | 78933 to 6.8559e+06 | 99370 to 7.1779e+06 | 81907 to 4.4343e+06 |
| `loops.pu` | -134.94 to -80.05 | -134.94 to -85.98 | -134.94 to -83.566 | -134.94 to -63.925 |
| `loops.loop_known_pm_deg` | 45.057 | 45.057 | 45.057 | 45.057 |
| `loops.pm_diff_reset_deg` | 80.334 | 74.899 | 76.277 | 116.08 |
| `loops.pm_diff_integrate_deg` | 67.859 | 62.176 | 66.659 | 64.555 |
| `loops.pm_diff_deintegrate_deg` | 66.773 | 57.847 | 64.025 | 63.911 |
| `loops.pm_output_cm_reset_deg` | 78.563 | 70.398 | 76.526 | 75.878 |
| `loops.pm_output_cm_integrate_deg` | 98.287 | 85.652 | 92.589 | 95.284 |
| `loops.pm_output_cm_deintegrate_deg` | 80.363 | 74.16 | 78.592 | 77.706 |
| `loops.pm_drain_cm_reset_deg` | 66.615 | 65.406 | 65.9 | 63.887 |
| `loops.pm_drain_cm_integrate_deg` | 99.95 | 94.02 | 96.434 | 99.18 |
| `loops.pm_drain_cm_deintegrate_deg` | 66.615 | 65.405 | 65.9 | 63.887 |
| `loops.pm_diff_deg` | 66.773 | 57.847 | 64.025 | 63.911 |
| `loops.pm_output_cm_deg` | 78.563 | 70.398 | 76.526 | 75.878 |
| `loops.pm_drain_cm_deg` | 66.615 | 65.405 | 65.9 | 63.887 |
| `loops.fu_diff_reset_mhz` | 5.5876 | 6.8559 | 7.1779 | 3.379 |
| `loops.fu_diff_integrate_mhz` | 2.7823 | 3.4642 | 3.592 | 2.2224 |
| `loops.fu_diff_deintegrate_mhz` | 5.5728 | 6.7852 | 7.1168 | 4.4343 |
| `loops.fu_output_cm_integrate_mhz` | 0.48186 | 0.62406 | 0.62899 | 0.4033 |
| `loops.fu_drain_cm_reset_mhz` | 0.3863 | 0.31683 | 0.39567 | 0.30588 |
| `loops.fu_drain_cm_integrate_mhz` | 0.10045 | 0.078933 | 0.09937 | 0.081907 |
| `buffers.vg_v` | 1.126 | 1.1206 | 1.1261 | 1.1396 |
| `buffers.vcm_v` | 0.78626 | 0.79406 | 0.78107 | 0.821 |
| `buffers.tail_ua` | 40.054 | 39.864 | 40.054 | 39.873 |
| `buffers.fu_vg` | 1.9615e+06 | 1.6775e+06 | 1.9672e+06 | 1.6774e+06 |
| `buffers.phase_vg` | -104.33 | -106.7 | -104.14 | -105.73 |
| `buffers.dc_gain_vg_db` | 37.059 | 36.944 | 37.059 | 37.501 |
| `buffers.fu_vg_mhz` | 1.9615 | 1.6775 | 1.9672 | 1.6774 |
| `buffers.fu_vcm` | 2.6255e+06 | 2.4049e+06 | 2.9365e+06 | 1.949e+06 |
| `buffers.phase_vcm` | -91.229 | -91.933 | -91.49 | -91.423 |
| `buffers.dc_gain_vcm_db` | 36.268 | 36.174 | 36.268 | 36.355 |
| `buffers.fu_vcm_mhz` | 2.6255 | 2.4049 | 2.9365 | 1.949 |
| `buffers.pm_vg_deg` | 75.673 | 73.299 | 75.857 | 74.268 |
| `buffers.pm_vcm_deg` | 88.771 | 88.067 | 88.51 | 88.577 |
| `lag.v0` | 7.468e-13 | 1.4865e-13 | 1.9606e-12 | -1.7036e-13 |
| `lag.v1` | 0.012963 | 0.014646 | 0.014588 | 0.011717 |
| `lag.v2` | 0.039023 | 0.043954 | 0.043895 | 0.035047 |
| `lag.ota_lag_ns` | 5.0731 | 0.50567 | 4.4338 | -4.4135 |
| `lag.ramp_mv_per_us` | 13.03 | 14.654 | 14.653 | 11.665 |
| `loss.h0` | -0.0039071 | -0.0041115 | -0.004354 | -0.0032899 |
| `loss.h1` | -0.42013 | -0.47228 | -0.47252 | -0.37592 |
| `loss.d0` | -0.0048668 | -0.0051712 | -0.0053986 | -0.0043155 |
| `loss.d1` | -0.42181 | -0.4741 | -0.47431 | -0.3776 |
| `loss.step_h_mv` | -416.22 | -468.17 | -468.16 | -372.63 |
| `loss.step_d_mv` | -416.94 | -468.93 | -468.91 | -373.29 |
| `loss.loss_pct` | 0.17422 | 0.16148 | 0.15991 | 0.17427 |
| `cgm_start.cgm_return_ratio` | 0.71184 | 0.71297 | 0.71144 | 0.71492 |
| `cgm_start.cgm_return_ratio_dc` | 0.31075 | 0.29051 | 0.29399 | 0.34481 |
| `cgm_start.vfinal` | 1.62 | 1.62 | 1.62 | 1.98 |
| `cgm_start.t90` | 1.8e-06 | 1.8e-06 | 1.8e-06 | 1.8e-06 |
| `cgm_start.vn_final` | 0.45711 | 0.3653 | 0.46476 | 0.34822 |
| `cgm_start.vn_err_end` | 6.6671e-09 | 3.3542e-08 | 4.2532e-09 | 1.3281e-08 |
| `cgm_start.t_settle` | 4.1985e-06 | 3.2868e-06 | 4.1758e-06 | 2.6892e-06 |
| `cgm_start.settle_us` | 2.3985 | 1.4868 | 2.3758 | 0.88921 |
| `cgm_start.cgm_vn_v` | 0.45711 | 0.3653 | 0.46476 | 0.34822 |
