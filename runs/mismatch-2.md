# taphase over mismatch at tt

The osc bench runs at tt and code 64 over the fixed-seed mismatch samples of the sign-off configuration, on the netlists that sign-off uses (the drawn stage as extracted, the other cells as schematics). A sample whose ring stops prints no figures and shows "none".

## Run

| Item | Value |
| --- | --- |
| Command | `make mismatch` (`tclsh sweeps/mismatch.tcl -jobs 5`) |
| Commit | 25bc63e |
| Date | 2026-12-25 06:20 |
| Minutes | 38 |

## Rows as signoff judged them

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up: enable to 90% of final amplitude, every corner, extracted core | at most 2 | 0.27071 | us | tt | 0.27071 | 0.27071 | met on the schematic |
| Worst phase spacing error from 120 degrees, every corner | at most 2 | 0.011491 | deg | tt | 0.011491 | 0.011491 | met on the schematic |
| Worst phase spacing error from 120 degrees, over mismatch | at most 2 |  | deg |  |  |  | not measured |
| Worst sensor peak current from the mean of the three, over mismatch | at most 5 |  | % |  |  |  | not measured |
| Worst THD of the three sensor currents, every corner, extracted core | at most -26 | -45.318 | dBc | tt | -45.318 | -45.318 | met on the schematic |
| Mean peak of the three sensor currents, typical | at least 18, at most 22 | 19.187 | uA | tt | 19.187 | 19.187 | met on the schematic |
| Mean peak of the three sensor currents, every corner | at least 15, at most 25 | 19.187 | uA | tt | 19.187 | 19.187 | met on the schematic |
| Stretch: worst THD of the sensor currents, every corner | at most -35 | -45.318 | dBc | tt | -45.318 | -45.318 | met on the schematic (stretch) |
| Stretch: worst phase spacing error, every corner | at most 1 | 0.011491 | deg | tt | 0.011491 | 0.011491 | met on the schematic (stretch) |
| Stretch: worst phase spacing error, over mismatch | at most 1 |  | deg |  |  |  | not measured (stretch) |
| Ring: a0 - b0 peak to peak over the last microsecond, every corner | at least 20 | 98.094 | mV | tt | 98.094 | 98.094 | met on the schematic |
| Worst a node's average from vmid, every corner | at most 20 | 3.6407 | mV | tt | 3.6407 | 3.6407 | met on the schematic |
| Worst a node's average from vmid, over mismatch | at most 20 |  | mV |  |  |  | not measured |
| Worst sensor pin's average from vmid, every corner | at most 60 | 7.961 | mV | tt | 7.961 | 7.961 | met on the schematic |
| Worst sensor pin's average from vmid, over mismatch | at most 60 |  | mV |  |  |  | not measured |
| clk_osc frequency from the sensor currents' frequency, over mismatch | at most 0.5 |  | % |  |  |  | not measured |

## Samples

| Sample | sensor_peak_ua | amp_err_pct | phase_err_deg | thd_dbc | a_dc_err_mv | pin_dc_err_mv | clk_err_pct | vagc0_v | vagc1_v | vagc2_v |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 17.21 | 11.93 | 4.901 | -30.92 | 19.99 | 49.62 | 0.05676 | 0.7689 | 0.9667 | 1.028 |
| 2 | 15.71 | 3.733 | 3.116 | -30.93 | 53.28 | 6.435 | 0.05863 | 1.233 | 1.099 | 0.9444 |
| 3 | 19.19 | 9.475 | 8.77 | -31.72 | 28.03 | 16.19 | 0.05643 | 0.9571 | 1.047 | 0.8987 |
| 4 | 18.94 | 0.4988 | 9.384 | -34.61 | 5.024 | 16.27 | 0.0493 | 1.016 | 1.039 | 0.9554 |
| 5 | 16.32 | 8.879 | 6.97 | -31.01 | 6.87 | 15.69 | 0.04542 | 0.9191 | 0.9822 | 1.016 |
| 6 | 21.87 | 5.71 | 4.075 | -31.61 | 12.54 | 23.83 | 0.05052 | 0.917 | 0.915 | 0.9019 |
| 7 | 19.19 | 14.63 | 5.176 | -38.74 | 6.329 | 15.61 | 0.07961 | 1.07 | 0.9363 | 0.8888 |
| 8 | 20.03 | 9.368 | 2.574 | -30.32 | 102 | 17.2 | 0.0654 | 0.9522 | 0.7905 | 0.8744 |
| 9 | 15.97 | 14.27 | 2.571 | -37.87 | 18.09 | 22.75 | 0.05951 | 1.014 | 0.8668 | 0.9494 |
| 10 | 15.75 | 13.63 | 8.088 | -22.32 | 97.59 | 413 | 0.09941 | 0.9085 | 0.853 | 0.99 |
| 11 | 20.15 | 4.596 | 2.931 | -40.18 | 7.271 | 11.27 | 0.02515 | 0.8739 | 0.8592 | 1.018 |
| 12 | 18.83 | 4.186 | 9.244 | -28 | 6.99 | 18.21 | 0.02771 | 0.8055 | 0.9545 | 0.9906 |
| 13 | 17.16 | 14.13 | 17.63 | -32.92 | 8.03 | 30.67 | 0.08244 | 1.009 | 1.144 | 0.8667 |
| 14 | 16.35 | 17.93 | 5.56 | -37 | 9.256 | 27.24 | 0.007651 | 1.05 | 0.8291 | 0.9631 |
| 15 | 17.7 | 11.26 | 8.77 | -28.57 | 28.81 | 63.11 | 0.06189 | 1.013 | 0.9594 | 0.9768 |
| 16 | 18.96 | 4.745 | 7.395 | -35.45 | 6.435 | 8.725 | 0.02956 | 1.017 | 0.9624 | 0.763 |
| 17 | none | none | none | none | none | none | none | none | none | none |
| 18 | 17.58 | 7.894 | 1.393 | -27.59 | 28.88 | 39.56 | 0.05275 | 0.8765 | 0.9802 | 0.9854 |
| 19 | 17.98 | 9.262 | 4.074 | -37.48 | 5.375 | 15.65 | 0.04787 | 0.9382 | 0.9434 | 0.9576 |
| 20 | 18.98 | 6.951 | 5.593 | -33.44 | 8.974 | 10.97 | 0.0527 | 0.9231 | 0.9694 | 0.9749 |
| 21 | 17.29 | 7.326 | 1.966 | -42.8 | 49.68 | 23.88 | 0.005392 | 0.9525 | 0.9457 | 0.8742 |
| 22 | 20.24 | 7.387 | 3.689 | -28.95 | 7.293 | 59.61 | 0.01122 | 0.9207 | 1.109 | 0.9587 |
| 23 | 18.28 | 7.088 | 3.999 | -31.89 | 7.585 | 30.69 | 0.007856 | 1.041 | 1.157 | 0.9503 |
| 24 | 20.24 | 3.095 | 1.974 | -29.09 | 2.411 | 24.46 | 0.03649 | 0.948 | 0.9152 | 1.016 |
| 25 | 21.37 | 3.975 | 2.026 | -27.05 | 57.28 | 31.89 | 0.05002 | 0.8863 | 0.7663 | 0.967 |
| 26 | 18.63 | 5.689 | 14.74 | -28.31 | 68.22 | 15.12 | 0.03728 | 0.8174 | 0.8829 | 0.9869 |
| 27 | 16.27 | 7.398 | 3.954 | -36.41 | 4.083 | 8.417 | 0.008973 | 0.9197 | 1.127 | 1.095 |
| 28 | 14.42 | 6.621 | 3.289 | -36.87 | 22.22 | 8.216 | 0.0458 | 1.097 | 1.077 | 0.8834 |
| 29 | 18.66 | 8.083 | 4.565 | -33.68 | 64.58 | 23.23 | 0.07632 | 0.7985 | 0.9125 | 0.7184 |
| 30 | 19.76 | 0.9252 | 3.894 | -33.16 | 67.03 | 24.4 | 0.04765 | 0.983 | 1.005 | 0.8443 |
