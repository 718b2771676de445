# taphase at the crossing corners

The shortest bench of each block runs once at the corners that cross the specification's ranges, outside CI: the slow process at the high supply and 85 C, the fast process at the low supply and -20 C, and the resistors and MIM capacitors at the opposite extreme of the transistors. The corners are those of sweeps/crossings.toml, which adds them to the sign-off configuration, and every run is a `signoff sim` with the mismatch rows left out, on the netlists that sign-off uses (the drawn stage as extracted, the other cells as schematics). Each figure is listed as signoff printed it, beside every row that judges it and the verdict of signoff. The rows that hold at the typical corner alone (power, main_typ, logic_bench, logic_reset, flow_setup, flow_hold, flow_route) are not applied here.

## Run

| Item | Value |
| --- | --- |
| Command | `tclsh sweeps/sweep.tcl crossings -jobs 4 -out runs -benches {ota kick servo range}` |
| Commit | dce1c23 |
| Date | 2026-12-25 01:59 |

## Corners

| Corner | Process | Supply (V) | Temperature (C) | Resistors | MIM caps |
| --- | --- | --- | --- | --- | --- |
| ss_1v9_hot | ss | 1.9 | 85 | high | high |
| ff_1v7_cold | ff | 1.7 | -20 | low | low |
| ss_cold_rc_low | ss | 1.7 | -20 | low | low |
| ff_hot_rc_high | ff | 1.9 | 85 | high | high |

## Results

| Bench | Corner | Figure | Value | Row | Limit | Status |
| --- | --- | --- | --- | --- | --- | --- |
| ota | ss_1v9_hot | f_unity | 8.8861e+06 |  |  |  |
| ota | ss_1v9_hot | phase_unity | -90.117 |  |  |  |
| ota | ss_1v9_hot | pm_deg | 89.883 | stability | at least 60 | met on the schematic |
| ota | ss_1v9_hot | phase_low | 179.77 |  |  |  |
| ota | ss_1v9_hot | phase_20 | 175.96 |  |  |  |
| ota | ss_1v9_hot | lag_deg | 3.8083 |  |  |  |
| ota | ss_1v9_hot | gm_low | -0.00011686 |  |  |  |
| ota | ss_1v9_hot | ga_low | 2.0118e-05 |  |  |  |
| ota | ss_1v9_hot | k | 0.17216 |  |  |  |
| kick | ss_1v9_hot | kick_mv | 94.872 | kick_level | at least 60 | met on the schematic |
| kick | ss_1v9_hot | clamp_err_mv | 0.00036771 | kick_clamp | at most 5 | met on the schematic |
| kick | ss_1v9_hot | pin_rest_mv | 0.038705 | kick_pins | at most 20 | met on the schematic |
| servo | ss_1v9_hot | a_servo_ugf_khz | 152.27 | a_servo_bandwidth | at most 400 | met on the schematic |
| servo | ss_1v9_hot | a_servo_pm_deg | 88.719 | a_servo_stability | at least 60 | met on the schematic |
| servo | ss_1v9_hot | balance_ugf_khz | 202.38 | balance_bandwidth | at most 400 | met on the schematic |
| servo | ss_1v9_hot | balance_pm_deg | 71.081 | balance_stability | at least 60 | met on the schematic |
| range | ss_1v9_hot | f_code0_mhz | 12.686 | range_low | at most 17 | met on the schematic |
| range | ss_1v9_hot | f_code127_mhz | 30.021 | range_high | at least 23 | met on the schematic |
| range | ss_1v9_hot | startup_us_code0 | 0.26954 |  |  |  |
| range | ss_1v9_hot | phase_err_deg_code0 | 0.043086 |  |  |  |
| range | ss_1v9_hot | amp_err_pct_code0 | 0.2406 |  |  |  |
| range | ss_1v9_hot | thd_dbc_code0 | -35.487 |  |  |  |
| range | ss_1v9_hot | sensor_peak_ua_code0 | 24.046 | sensor_code0 | at least 15, at most 25 | met on the schematic |
| range | ss_1v9_hot | f_osc_mhz_code0 | 12.696 |  |  |  |
| range | ss_1v9_hot | startup_us_code127 | 0.25936 |  |  |  |
| range | ss_1v9_hot | phase_err_deg_code127 | 0.0049667 |  |  |  |
| range | ss_1v9_hot | amp_err_pct_code127 | 0.089702 |  |  |  |
| range | ss_1v9_hot | thd_dbc_code127 | -43.897 |  |  |  |
| range | ss_1v9_hot | sensor_peak_ua_code127 | 24.652 | sensor_code127 | at least 15, at most 25 | met on the schematic |
| range | ss_1v9_hot | f_osc_mhz_code127 | 30.02 |  |  |  |
| ota | ff_1v7_cold | f_unity | 9.3373e+06 |  |  |  |
| ota | ff_1v7_cold | phase_unity | -88.625 |  |  |  |
| ota | ff_1v7_cold | pm_deg | 91.375 | stability | at least 60 | met on the schematic |
| ota | ff_1v7_cold | phase_low | 179.83 |  |  |  |
| ota | ff_1v7_cold | phase_20 | 175.88 |  |  |  |
| ota | ff_1v7_cold | lag_deg | 3.9534 |  |  |  |
| ota | ff_1v7_cold | gm_low | -9.9947e-05 |  |  |  |
| ota | ff_1v7_cold | ga_low | 1.7625e-05 |  |  |  |
| ota | ff_1v7_cold | k | 0.17634 |  |  |  |
| kick | ff_1v7_cold | kick_mv | 85.154 | kick_level | at least 60 | met on the schematic |
| kick | ff_1v7_cold | clamp_err_mv | 0.00013538 | kick_clamp | at most 5 | met on the schematic |
| kick | ff_1v7_cold | pin_rest_mv | 0.0069357 | kick_pins | at most 20 | met on the schematic |
| servo | ff_1v7_cold | a_servo_ugf_khz | 339.7 | a_servo_bandwidth | at most 400 | met on the schematic |
| servo | ff_1v7_cold | a_servo_pm_deg | 83.612 | a_servo_stability | at least 60 | met on the schematic |
| servo | ff_1v7_cold | balance_ugf_khz | 288.23 | balance_bandwidth | at most 400 | met on the schematic |
| servo | ff_1v7_cold | balance_pm_deg | 71.885 | balance_stability | at least 60 | met on the schematic |
| range | ff_1v7_cold | f_code0_mhz | 12.939 | range_low | at most 17 | met on the schematic |
| range | ff_1v7_cold | f_code127_mhz | 30.857 | range_high | at least 23 | met on the schematic |
| range | ff_1v7_cold | startup_us_code0 | 1.592 |  |  |  |
| range | ff_1v7_cold | phase_err_deg_code0 | 0.062871 |  |  |  |
| range | ff_1v7_cold | amp_err_pct_code0 | 0.64654 |  |  |  |
| range | ff_1v7_cold | thd_dbc_code0 | -38.888 |  |  |  |
| range | ff_1v7_cold | sensor_peak_ua_code0 | 16.056 | sensor_code0 | at least 15, at most 25 | met on the schematic |
| range | ff_1v7_cold | f_osc_mhz_code0 | 13.008 |  |  |  |
| range | ff_1v7_cold | startup_us_code127 | 0.30783 |  |  |  |
| range | ff_1v7_cold | phase_err_deg_code127 | 0.0086423 |  |  |  |
| range | ff_1v7_cold | amp_err_pct_code127 | 0.20812 |  |  |  |
| range | ff_1v7_cold | thd_dbc_code127 | -34.771 |  |  |  |
| range | ff_1v7_cold | sensor_peak_ua_code127 | 15.075 | sensor_code127 | at least 15, at most 25 | met on the schematic |
| range | ff_1v7_cold | f_osc_mhz_code127 | 30.864 |  |  |  |
| ota | ss_cold_rc_low | f_unity | 9.0061e+06 |  |  |  |
| ota | ss_cold_rc_low | phase_unity | -88.264 |  |  |  |
| ota | ss_cold_rc_low | pm_deg | 91.736 | stability | at least 60 | met on the schematic |
| ota | ss_cold_rc_low | phase_low | 179.9 |  |  |  |
| ota | ss_cold_rc_low | phase_20 | 175.37 |  |  |  |
| ota | ss_cold_rc_low | lag_deg | 4.5321 |  |  |  |
| ota | ss_cold_rc_low | gm_low | -9.5432e-05 |  |  |  |
| ota | ss_cold_rc_low | ga_low | 1.7037e-05 |  |  |  |
| ota | ss_cold_rc_low | k | 0.17853 |  |  |  |
| kick | ss_cold_rc_low | kick_mv | 85.171 | kick_level | at least 60 | met on the schematic |
| kick | ss_cold_rc_low | clamp_err_mv | 0.00068647 | kick_clamp | at most 5 | met on the schematic |
| kick | ss_cold_rc_low | pin_rest_mv | 0.0025937 | kick_pins | at most 20 | met on the schematic |
| servo | ss_cold_rc_low | a_servo_ugf_khz | 265.94 | a_servo_bandwidth | at most 400 | met on the schematic |
| servo | ss_cold_rc_low | a_servo_pm_deg | 83.166 | a_servo_stability | at least 60 | met on the schematic |
| servo | ss_cold_rc_low | balance_ugf_khz | 206.94 | balance_bandwidth | at most 400 | met on the schematic |
| servo | ss_cold_rc_low | balance_pm_deg | 75.951 | balance_stability | at least 60 | met on the schematic |
| range | ss_cold_rc_low | f_code0_mhz | 12.37 | range_low | at most 17 | met on the schematic |
| range | ss_cold_rc_low | f_code127_mhz | 28.925 | range_high | at least 23 | met on the schematic |
| range | ss_cold_rc_low | startup_us_code0 | 0.33399 |  |  |  |
| range | ss_cold_rc_low | phase_err_deg_code0 | 0.030831 |  |  |  |
| range | ss_cold_rc_low | amp_err_pct_code0 | 0.18612 |  |  |  |
| range | ss_cold_rc_low | thd_dbc_code0 | -36.057 |  |  |  |
| range | ss_cold_rc_low | sensor_peak_ua_code0 | 15.851 | sensor_code0 | at least 15, at most 25 | met on the schematic |
| range | ss_cold_rc_low | f_osc_mhz_code0 | 12.363 |  |  |  |
| range | ss_cold_rc_low | startup_us_code127 | 0.31309 |  |  |  |
| range | ss_cold_rc_low | phase_err_deg_code127 | 0.0016144 |  |  |  |
| range | ss_cold_rc_low | amp_err_pct_code127 | 0.13544 |  |  |  |
| range | ss_cold_rc_low | thd_dbc_code127 | -37.493 |  |  |  |
| range | ss_cold_rc_low | sensor_peak_ua_code127 | 16.465 | sensor_code127 | at least 15, at most 25 | met on the schematic |
| range | ss_cold_rc_low | f_osc_mhz_code127 | 28.936 |  |  |  |
| ota | ff_hot_rc_high | f_unity | 9.1814e+06 |  |  |  |
| ota | ff_hot_rc_high | phase_unity | -90.227 |  |  |  |
| ota | ff_hot_rc_high | pm_deg | 89.773 | stability | at least 60 | met on the schematic |
| ota | ff_hot_rc_high | phase_low | 179.66 |  |  |  |
| ota | ff_hot_rc_high | phase_20 | 176.39 |  |  |  |
| ota | ff_hot_rc_high | lag_deg | 3.2695 |  |  |  |
| ota | ff_hot_rc_high | gm_low | -0.00012203 |  |  |  |
| ota | ff_hot_rc_high | ga_low | 2.071e-05 |  |  |  |
| ota | ff_hot_rc_high | k | 0.16971 |  |  |  |
| kick | ff_hot_rc_high | kick_mv | 94.853 | kick_level | at least 60 | met on the schematic |
| kick | ff_hot_rc_high | clamp_err_mv | 0.00026723 | kick_clamp | at most 5 | met on the schematic |
| kick | ff_hot_rc_high | pin_rest_mv | 0.065941 | kick_pins | at most 20 | met on the schematic |
| servo | ff_hot_rc_high | a_servo_ugf_khz | 179.7 | a_servo_bandwidth | at most 400 | met on the schematic |
| servo | ff_hot_rc_high | a_servo_pm_deg | 88.87 | a_servo_stability | at least 60 | met on the schematic |
| servo | ff_hot_rc_high | balance_ugf_khz | 259.07 | balance_bandwidth | at most 400 | met on the schematic |
| servo | ff_hot_rc_high | balance_pm_deg | 68.111 | balance_stability | at least 60 | met on the schematic |
| range | ff_hot_rc_high | f_code0_mhz | 13.264 | range_low | at most 17 | met on the schematic |
| range | ff_hot_rc_high | f_code127_mhz | 31.66 | range_high | at least 23 | met on the schematic |
| range | ff_hot_rc_high | startup_us_code0 | 0.25704 |  |  |  |
| range | ff_hot_rc_high | phase_err_deg_code0 | 0.065813 |  |  |  |
| range | ff_hot_rc_high | amp_err_pct_code0 | 0.18364 |  |  |  |
| range | ff_hot_rc_high | thd_dbc_code0 | -37.237 |  |  |  |
| range | ff_hot_rc_high | sensor_peak_ua_code0 | 24.253 | sensor_code0 | at least 15, at most 25 | met on the schematic |
| range | ff_hot_rc_high | f_osc_mhz_code0 | 13.299 |  |  |  |
| range | ff_hot_rc_high | startup_us_code127 | 0.24664 |  |  |  |
| range | ff_hot_rc_high | phase_err_deg_code127 | 0.0055033 |  |  |  |
| range | ff_hot_rc_high | amp_err_pct_code127 | 0.10541 |  |  |  |
| range | ff_hot_rc_high | thd_dbc_code127 | -38.039 |  |  |  |
| range | ff_hot_rc_high | sensor_peak_ua_code127 | 23.877 | sensor_code127 | at least 15, at most 25 | met on the schematic |
| range | ff_hot_rc_high | f_osc_mhz_code127 | 31.656 |  |  |  |

## Rows not met

Every row was met at every crossing corner.

## Failed runs

Every run was simulated and measured.
