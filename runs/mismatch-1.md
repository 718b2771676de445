# taphase over mismatch at tt

The osc bench runs at tt and code 64 over the fixed-seed mismatch samples of the sign-off configuration, on the netlists that sign-off uses (the drawn stage as extracted, the other cells as schematics). A sample whose ring stops prints no figures and shows "none".

## Run

| Item | Value |
| --- | --- |
| Command | `make mismatch` (`tclsh sweeps/mismatch.tcl -jobs 5`) |
| Commit | 4e3eba0 |
| Date | 2026-12-25 00:20 |
| Minutes | 52 |

## Rows as signoff judged them

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up: enable to 90% of final amplitude, every corner, extracted core | at most 2 | 0.28662 | us | tt | 0.28662 | 0.28662 | met on the schematic |
| Worst phase spacing error from 120 degrees, every corner | at most 2 | 0.0023091 | deg | tt | 0.0023091 | 0.0023091 | met on the schematic |
| Worst phase spacing error from 120 degrees, over mismatch | at most 2 |  | deg |  |  |  | not measured |
| Worst sensor peak current from the mean of the three, over mismatch | at most 5 |  | % |  |  |  | not measured |
| Worst THD of the three sensor currents, every corner, extracted core | at most -26 | -41.952 | dBc | tt | -41.952 | -41.952 | met on the schematic |
| Mean peak of the three sensor currents, typical | at least 18, at most 22 | 19.58 | uA | tt | 19.58 | 19.58 | met on the schematic |
| Mean peak of the three sensor currents, every corner | at least 15, at most 25 | 19.58 | uA | tt | 19.58 | 19.58 | met on the schematic |
| Stretch: worst THD of the sensor currents, every corner | at most -35 | -41.952 | dBc | tt | -41.952 | -41.952 | met on the schematic (stretch) |
| Stretch: worst phase spacing error, every corner | at most 1 | 0.0023091 | deg | tt | 0.0023091 | 0.0023091 | met on the schematic (stretch) |
| Stretch: worst phase spacing error, over mismatch | at most 1 |  | deg |  |  |  | not measured (stretch) |
| Ring: a0 - b0 peak to peak over the last microsecond, every corner | at least 20 | 96.608 | mV | tt | 96.608 | 96.608 | met on the schematic |
| Worst a node's average from vmid, every corner | at most 20 | 3.5848 | mV | tt | 3.5848 | 3.5848 | met on the schematic |
| Worst a node's average from vmid, over mismatch | at most 20 |  | mV |  |  |  | not measured |
| Worst sensor pin's average from vmid, every corner | at most 60 | 32.488 | mV | tt | 32.488 | 32.488 | met on the schematic |
| Worst sensor pin's average from vmid, over mismatch | at most 60 |  | mV |  |  |  | not measured |
| clk_osc frequency from the sensor currents' frequency, over mismatch | at most 0.5 |  | % |  |  |  | not measured |

## Samples

| Sample | sensor_peak_ua | amp_err_pct | phase_err_deg | thd_dbc | a_dc_err_mv | pin_dc_err_mv | clk_err_pct | vagc0_v | vagc1_v | vagc2_v |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 19.52 | 5.414 | 7.594 | -17.46 | 7.694 | 515.6 | 0.004546 | 0.7631 | 0.9666 | 0.984 |
| 2 | 18.44 | 18.57 | 12.53 | -12.96 | 40.87 | 623 | 0.02033 | 0.9042 | 0.8619 | 1.002 |
| 3 | 16.71 | 13.62 | 5.571 | -21.81 | 5.569 | 526.9 | 6.482e-5 | 0.9561 | 0.8492 | 1.105 |
| 4 | 14.18 | 32.79 | 13.01 | -13.63 | 17.26 | 631.8 | 0.02365 | 1.072 | 0.8624 | 1.143 |
| 5 | 14.91 | 12.2 | 13.3 | -15.42 | 74.8 | 580.2 | 0.001192 | 0.965 | 0.8778 | 1.004 |
| 6 | 18.29 | 18.42 | 9.361 | -28.64 | 88.15 | 437.6 | 0.002127 | 0.964 | 0.8026 | 0.9084 |
| 7 | none | none | none | none | none | none | none | none | none | none |
| 8 | 17.33 | 13.93 | 11.11 | -19.79 | 4.644 | 561.3 | 0.006723 | 0.9806 | 0.8938 | 0.9111 |
| 9 | 19.28 | 6.065 | 10.07 | -32.11 | 38.72 | 225.6 | 0.01313 | 0.9553 | 0.8632 | 0.8974 |
| 10 | 19.05 | 1.526 | 8.101 | -23.5 | 42.16 | 392 | 0.009623 | 0.8883 | 0.8667 | 1.049 |
| 11 | 19.44 | 7.408 | 6.382 | -22.88 | 12.17 | 407 | 0.001835 | 0.9529 | 1.011 | 1.023 |
| 12 | 18.87 | 5.599 | 3.429 | -24.94 | 32.15 | 427.4 | 0.01656 | 0.8797 | 0.9349 | 1.047 |
| 13 | 18.72 | 20.7 | 13.36 | -38.42 | 4.128 | 57.69 | 0.007734 | 1.106 | 1.15 | 0.8354 |
| 14 | 19.05 | 18.59 | 6.268 | -13.11 | 84.95 | 605.7 | 0.009663 | 0.946 | 0.5842 | 0.8531 |
| 15 | 13.67 | 39.87 | 14.94 | -14.76 | 6.418 | 686 | 0.001524 | 0.8254 | 0.9467 | 0.9448 |
| 16 | 17.32 | 8.942 | 2.767 | -33.41 | 3.381 | 69.85 | 0.002631 | 1.028 | 0.9377 | 1.059 |
| 17 | 21.57 | 1.58 | 3.169 | -30.97 | 12.7 | 294.4 | 0.006216 | 1.042 | 1.044 | 0.938 |
| 18 | 19.12 | 6.078 | 4.918 | -36.68 | 22.3 | 108.4 | 3.561e-5 | 0.9518 | 0.8725 | 0.8665 |
| 19 | 19.5 | 20.93 | 15.87 | -35.39 | 55.34 | 172.1 | 0.006805 | 0.9742 | 0.8761 | 1.053 |
| 20 | 19.33 | 17.54 | 8.399 | -21.57 | 15.24 | 460.6 | 0.005895 | 0.8633 | 0.976 | 0.8792 |
| 21 | 16.87 | 15.36 | 7.004 | -36.69 | 4.28 | 124.9 | 0.001765 | 0.9722 | 0.9832 | 0.8948 |
| 22 | 20.98 | 1.803 | 3.392 | -35.73 | 10.29 | 52.97 | 0.006386 | 0.9159 | 1.013 | 0.9915 |
| 23 | 14.41 | 40.83 | 9.92 | -14.46 | 64.84 | 692.7 | 0.008014 | 0.881 | 0.8846 | 0.8859 |
| 24 | 20.98 | 12.44 | 8.793 | -35.26 | 9.782 | 235.7 | 0.001488 | 0.9346 | 1.025 | 0.8922 |
| 25 | 16.01 | 13 | 9.503 | -22.45 | 4.017 | 489.5 | 0.01053 | 1.108 | 0.9298 | 1.03 |
| 26 | 16.21 | 9.495 | 9.727 | -24.93 | 15.29 | 488.6 | 0.01563 | 0.9469 | 0.8957 | 0.8868 |
| 27 | 14.43 | 38.79 | 11.38 | -13.21 | 73.63 | 658.1 | 0.09055 | 0.9164 | 1.236 | 1.12 |
| 28 | 19.59 | 6.119 | 2.695 | -35.23 | 16.55 | 270.3 | 0.01377 | 0.8111 | 0.9382 | 0.9653 |
| 29 | 18.79 | 5.056 | 2.488 | -33.42 | 77.1 | 69.48 | 9.767e-5 | 0.9941 | 0.9074 | 0.8901 |
| 30 | 19.92 | 7.406 | 9.261 | -26.07 | 6.062 | 370.8 | 9.517e-5 | 0.9416 | 1.038 | 0.9678 |
