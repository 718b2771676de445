# taphase at the crossing corners

The shortest bench of each block runs once at the corners that cross the specification's ranges, outside CI: the slow process at the high supply and 85 C, the fast process at the low supply and -20 C, and the resistors and MIM capacitors at the opposite extreme of the transistors. The corners are those of sweeps/crossings.toml, which adds them to the sign-off configuration, and every run is a `signoff sim` with the mismatch rows left out, on the netlists that sign-off uses (the drawn stage as extracted, the other cells as schematics). Each figure is listed as signoff printed it, beside every row that judges it and the verdict of signoff. The rows that hold at the typical corner alone (power, main_typ, logic_bench, logic_reset, flow_setup, flow_hold, flow_route) are not applied here.

## Run

| Item | Value |
| --- | --- |
| Command | `tclsh sweeps/sweep.tcl crossings -jobs 6 -out runs -benches {ota kick servo range}` |
| Commit | 79c4966 |
| Date | 2026-12-24 22:06 |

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
| ota | ss_1v9_hot | f_unity | 8.9647e+06 |  |  |  |
| ota | ss_1v9_hot | phase_unity | -90.027 |  |  |  |
| ota | ss_1v9_hot | pm_deg | 89.973 | stability | at least 60 | met on the schematic |
| ota | ss_1v9_hot | phase_low | 179.77 |  |  |  |
| ota | ss_1v9_hot | phase_20 | 175.96 |  |  |  |
| ota | ss_1v9_hot | lag_deg | 3.8084 |  |  |  |
| ota | ss_1v9_hot | gm_low | -0.00011686 |  |  |  |
| ota | ss_1v9_hot | ga_low | 2.0118e-05 |  |  |  |
| ota | ss_1v9_hot | k | 0.17216 |  |  |  |
| kick | ss_1v9_hot | kick_mv | 94.872 | kick_level | at least 60 | met on the schematic |
| kick | ss_1v9_hot | clamp_err_mv | 0.0005347 | kick_clamp | at most 5 | met on the schematic |
| kick | ss_1v9_hot | pin_rest_mv | 23.807 | kick_pins | at most 20 | missed on the schematic |
| servo | ss_1v9_hot | a_servo_ugf_khz | 152.22 | a_servo_bandwidth | at most 400 | met on the schematic |
| servo | ss_1v9_hot | a_servo_pm_deg | 88.379 | a_servo_stability | at least 60 | met on the schematic |
| servo | ss_1v9_hot | balance_ugf_khz | 223.68 | balance_bandwidth | at most 400 | met on the schematic |
| servo | ss_1v9_hot | balance_pm_deg | 64.091 | balance_stability | at least 60 | met on the schematic |
| range | ss_1v9_hot | f_code0_mhz | 11.177 | range_low | at most 17 | met on the schematic |
| range | ss_1v9_hot | f_code127_mhz | 25.929 | range_high | at least 23 | met on the schematic |
| range | ss_1v9_hot | startup_us_code0 | 0.39199 |  |  |  |
| range | ss_1v9_hot | phase_err_deg_code0 | 0.032409 |  |  |  |
| range | ss_1v9_hot | amp_err_pct_code0 | 0.17633 |  |  |  |
| range | ss_1v9_hot | thd_dbc_code0 | -26.185 |  |  |  |
| range | ss_1v9_hot | sensor_peak_ua_code0 | 24.119 | sensor_code0 | at least 15, at most 25 | met on the schematic |
| range | ss_1v9_hot | f_osc_mhz_code0 | 11.174 |  |  |  |
| range | ss_1v9_hot | startup_us_code127 | 0.25617 |  |  |  |
| range | ss_1v9_hot | phase_err_deg_code127 | 0.012831 |  |  |  |
| range | ss_1v9_hot | amp_err_pct_code127 | 0.0032265 |  |  |  |
| range | ss_1v9_hot | thd_dbc_code127 | -25.747 |  |  |  |
| range | ss_1v9_hot | sensor_peak_ua_code127 | 23.766 | sensor_code127 | at least 15, at most 25 | met on the schematic |
| range | ss_1v9_hot | f_osc_mhz_code127 | 25.927 |  |  |  |
| ota | ff_1v7_cold | f_unity | 9.444e+06 |  |  |  |
| ota | ff_1v7_cold | phase_unity | -88.549 |  |  |  |
| ota | ff_1v7_cold | pm_deg | 91.451 | stability | at least 60 | met on the schematic |
| ota | ff_1v7_cold | phase_low | 179.83 |  |  |  |
| ota | ff_1v7_cold | phase_20 | 175.88 |  |  |  |
| ota | ff_1v7_cold | lag_deg | 3.9534 |  |  |  |
| ota | ff_1v7_cold | gm_low | -9.9947e-05 |  |  |  |
| ota | ff_1v7_cold | ga_low | 1.7625e-05 |  |  |  |
| ota | ff_1v7_cold | k | 0.17634 |  |  |  |
| kick | ff_1v7_cold | kick_mv | 85.154 | kick_level | at least 60 | met on the schematic |
| kick | ff_1v7_cold | clamp_err_mv | 0.00022701 | kick_clamp | at most 5 | met on the schematic |
| kick | ff_1v7_cold | pin_rest_mv | 23.374 | kick_pins | at most 20 | missed on the schematic |
| servo | ff_1v7_cold | a_servo_ugf_khz | 339.46 | a_servo_bandwidth | at most 400 | met on the schematic |
| servo | ff_1v7_cold | a_servo_pm_deg | 82.847 | a_servo_stability | at least 60 | met on the schematic |
| servo | ff_1v7_cold | balance_ugf_khz | 323.04 | balance_bandwidth | at most 400 | met on the schematic |
| servo | ff_1v7_cold | balance_pm_deg | 67.044 | balance_stability | at least 60 | met on the schematic |
| range | ff_1v7_cold | f_code0_mhz | 11.845 | range_low | at most 17 | met on the schematic |
| range | ff_1v7_cold | f_code127_mhz | 28.183 | range_high | at least 23 | met on the schematic |
| range | ff_1v7_cold | startup_us_code0 | 1.364 |  |  |  |
| range | ff_1v7_cold | phase_err_deg_code0 | 0.10242 |  |  |  |
| range | ff_1v7_cold | amp_err_pct_code0 | 0.32461 |  |  |  |
| range | ff_1v7_cold | thd_dbc_code0 | -31.112 |  |  |  |
| range | ff_1v7_cold | sensor_peak_ua_code0 | 12.741 | sensor_code0 | at least 15, at most 25 | missed on the schematic |
| range | ff_1v7_cold | f_osc_mhz_code0 | 11.83 |  |  |  |
| range | ff_1v7_cold | startup_us_code127 | 0.28896 |  |  |  |
| range | ff_1v7_cold | phase_err_deg_code127 | 0.0061048 |  |  |  |
| range | ff_1v7_cold | amp_err_pct_code127 | 0.017388 |  |  |  |
| range | ff_1v7_cold | thd_dbc_code127 | -29.418 |  |  |  |
| range | ff_1v7_cold | sensor_peak_ua_code127 | 12.321 | sensor_code127 | at least 15, at most 25 | missed on the schematic |
| range | ff_1v7_cold | f_osc_mhz_code127 | 28.182 |  |  |  |
| ota | ss_cold_rc_low | f_unity | 9.1059e+06 |  |  |  |
| ota | ss_cold_rc_low | phase_unity | -88.208 |  |  |  |
| ota | ss_cold_rc_low | pm_deg | 91.792 | stability | at least 60 | met on the schematic |
| ota | ss_cold_rc_low | phase_low | 179.9 |  |  |  |
| ota | ss_cold_rc_low | phase_20 | 175.37 |  |  |  |
| ota | ss_cold_rc_low | lag_deg | 4.5321 |  |  |  |
| ota | ss_cold_rc_low | gm_low | -9.5432e-05 |  |  |  |
| ota | ss_cold_rc_low | ga_low | 1.7037e-05 |  |  |  |
| ota | ss_cold_rc_low | k | 0.17853 |  |  |  |
| kick | ss_cold_rc_low | kick_mv | 85.171 | kick_level | at least 60 | met on the schematic |
| kick | ss_cold_rc_low | clamp_err_mv | 0.0011857 | kick_clamp | at most 5 | met on the schematic |
| kick | ss_cold_rc_low | pin_rest_mv | 23.815 | kick_pins | at most 20 | missed on the schematic |
| servo | ss_cold_rc_low | a_servo_ugf_khz | 265.71 | a_servo_bandwidth | at most 400 | met on the schematic |
| servo | ss_cold_rc_low | a_servo_pm_deg | 82.533 | a_servo_stability | at least 60 | met on the schematic |
| servo | ss_cold_rc_low | balance_ugf_khz | 229.13 | balance_bandwidth | at most 400 | met on the schematic |
| servo | ss_cold_rc_low | balance_pm_deg | 73.376 | balance_stability | at least 60 | met on the schematic |
| range | ss_cold_rc_low | f_code0_mhz | 11.24 | range_low | at most 17 | met on the schematic |
| range | ss_cold_rc_low | f_code127_mhz | 26.537 | range_high | at least 23 | met on the schematic |
| range | ss_cold_rc_low | startup_us_code0 | 1.2876 |  |  |  |
| range | ss_cold_rc_low | phase_err_deg_code0 | 0.053866 |  |  |  |
| range | ss_cold_rc_low | amp_err_pct_code0 | 0.033447 |  |  |  |
| range | ss_cold_rc_low | thd_dbc_code0 | -30.373 |  |  |  |
| range | ss_cold_rc_low | sensor_peak_ua_code0 | 12.536 | sensor_code0 | at least 15, at most 25 | missed on the schematic |
| range | ss_cold_rc_low | f_osc_mhz_code0 | 11.242 |  |  |  |
| range | ss_cold_rc_low | startup_us_code127 | 0.29312 |  |  |  |
| range | ss_cold_rc_low | phase_err_deg_code127 | 0.010933 |  |  |  |
| range | ss_cold_rc_low | amp_err_pct_code127 | 0.023414 |  |  |  |
| range | ss_cold_rc_low | thd_dbc_code127 | -28.671 |  |  |  |
| range | ss_cold_rc_low | sensor_peak_ua_code127 | 12.507 | sensor_code127 | at least 15, at most 25 | missed on the schematic |
| range | ss_cold_rc_low | f_osc_mhz_code127 | 26.533 |  |  |  |
| ota | ff_hot_rc_high | f_unity | 9.2669e+06 |  |  |  |
| ota | ff_hot_rc_high | phase_unity | -90.128 |  |  |  |
| ota | ff_hot_rc_high | pm_deg | 89.872 | stability | at least 60 | met on the schematic |
| ota | ff_hot_rc_high | phase_low | 179.66 |  |  |  |
| ota | ff_hot_rc_high | phase_20 | 176.39 |  |  |  |
| ota | ff_hot_rc_high | lag_deg | 3.2696 |  |  |  |
| ota | ff_hot_rc_high | gm_low | -0.00012203 |  |  |  |
| ota | ff_hot_rc_high | ga_low | 2.071e-05 |  |  |  |
| ota | ff_hot_rc_high | k | 0.16971 |  |  |  |
| kick | ff_hot_rc_high | kick_mv | 94.853 | kick_level | at least 60 | met on the schematic |
| kick | ff_hot_rc_high | clamp_err_mv | 0.00035389 | kick_clamp | at most 5 | met on the schematic |
| kick | ff_hot_rc_high | pin_rest_mv | 23.362 | kick_pins | at most 20 | missed on the schematic |
| servo | ff_hot_rc_high | a_servo_ugf_khz | 179.64 | a_servo_bandwidth | at most 400 | met on the schematic |
| servo | ff_hot_rc_high | a_servo_pm_deg | 88.487 | a_servo_stability | at least 60 | met on the schematic |
| servo | ff_hot_rc_high | balance_ugf_khz | 282.23 | balance_bandwidth | at most 400 | met on the schematic |
| servo | ff_hot_rc_high | balance_pm_deg | 57.398 | balance_stability | at least 60 | missed on the schematic |
| range | ff_hot_rc_high | f_code0_mhz | 11.768 | range_low | at most 17 | met on the schematic |
| range | ff_hot_rc_high | f_code127_mhz | 27.535 | range_high | at least 23 | met on the schematic |
| range | ff_hot_rc_high | startup_us_code0 | 0.37439 |  |  |  |
| range | ff_hot_rc_high | phase_err_deg_code0 | 0.065693 |  |  |  |
| range | ff_hot_rc_high | amp_err_pct_code0 | 0.38491 |  |  |  |
| range | ff_hot_rc_high | thd_dbc_code0 | -26.791 |  |  |  |
| range | ff_hot_rc_high | sensor_peak_ua_code0 | 24.159 | sensor_code0 | at least 15, at most 25 | met on the schematic |
| range | ff_hot_rc_high | f_osc_mhz_code0 | 11.763 |  |  |  |
| range | ff_hot_rc_high | startup_us_code127 | 0.2431 |  |  |  |
| range | ff_hot_rc_high | phase_err_deg_code127 | 0.027312 |  |  |  |
| range | ff_hot_rc_high | amp_err_pct_code127 | 0.0039634 |  |  |  |
| range | ff_hot_rc_high | thd_dbc_code127 | -26.183 |  |  |  |
| range | ff_hot_rc_high | sensor_peak_ua_code127 | 23.254 | sensor_code127 | at least 15, at most 25 | met on the schematic |
| range | ff_hot_rc_high | f_osc_mhz_code127 | 27.531 |  |  |  |

## Rows not met

| Row | Corner | Figure | Value | Limit | Status |
| --- | --- | --- | --- | --- | --- |
| kick_pins | ss_1v9_hot | kick.pin_rest_mv | 23.807 | at most 20 | missed on the schematic |
| kick_pins | ff_1v7_cold | kick.pin_rest_mv | 23.374 | at most 20 | missed on the schematic |
| sensor_code0 | ff_1v7_cold | range.sensor_peak_ua_code0 | 12.741 | at least 15, at most 25 | missed on the schematic |
| sensor_code127 | ff_1v7_cold | range.sensor_peak_ua_code127 | 12.321 | at least 15, at most 25 | missed on the schematic |
| kick_pins | ss_cold_rc_low | kick.pin_rest_mv | 23.815 | at most 20 | missed on the schematic |
| sensor_code0 | ss_cold_rc_low | range.sensor_peak_ua_code0 | 12.536 | at least 15, at most 25 | missed on the schematic |
| sensor_code127 | ss_cold_rc_low | range.sensor_peak_ua_code127 | 12.507 | at least 15, at most 25 | missed on the schematic |
| kick_pins | ff_hot_rc_high | kick.pin_rest_mv | 23.362 | at most 20 | missed on the schematic |
| balance_stability | ff_hot_rc_high | servo.balance_pm_deg | 57.398 | at least 60 | missed on the schematic |

## Failed runs

Every run was simulated and measured.
