# taphase model against the transistors

This record is written by `model/agree.tcl`. At each corner the model's parameters are fitted by
`model/fit.tcl` from the block benches on the netlists of a `signoff sim` osc run, with the drawn stage
as Magic extracts it. The model then runs alone at codes 0, 64 and 127 and at its own code nearest
20 MHz. The transistors' figures come from the same `signoff sim`: the osc bench at code 64 (4 us,
frequency from the sensor currents) and the range bench at codes 0 and 127 (3 us each); at the code
near 20 MHz this script runs the macro on the benches' fixture for 3 us on the same netlists. The
model's frequency comes from clk_osc's rising edges over 40 cycles of 6 us, the transistors' over their
last 10 cycles. The sensor peak is the mean of the three electrode currents.

A figure shown as none was not printed, because its run failed (see `build/model/agree`).

## Run

| Item | Value |
| --- | --- |
| Command | `tclsh model/agree.tcl -jobs 2 -out runs` |
| Commit | d367066 |
| Date | 2026-12-25 13:44 UTC |
| Minutes | 50 |

## Frequency

Worst model error at the codes near 20 MHz: 1.79%. Worst at codes 0, 64 and 127: 1.51%.

| Corner | Code | Transistors (MHz) | Model (MHz) | Model error (%) | Sensor peak, transistors (uA) | Sensor peak, model (uA) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0 | 13.314 | 13.245 | -0.52 | 19.13 | 20.17 |
| tt | 45 (near 20 MHz) | 20.231 | 20.043 | -0.93 | 19.03 | 20.12 |
| tt | 64 | 22.939 | 22.756 | -0.80 | 19.11 | 20.09 |
| tt | 127 | 31.065 | 31.263 | +0.64 | 18.87 | 19.99 |
| ss_cold | 0 | 10.743 | 10.783 | +0.37 | 15.80 | 17.29 |
| ss_cold | 64 | 18.570 | 18.520 | -0.27 | 16.04 | 17.02 |
| ss_cold | 77 (near 20 MHz) | 20.042 | 19.997 | -0.23 | 16.09 | 17.01 |
| ss_cold | 127 | 25.232 | 25.443 | +0.84 | 16.27 | 16.97 |
| ss_hot | 0 | 12.284 | 12.233 | -0.42 | 23.02 | 24.44 |
| ss_hot | 57 (near 20 MHz) | 20.234 | 20.042 | -0.95 | 23.26 | 24.40 |
| ss_hot | 64 | 21.141 | 20.943 | -0.94 | 23.32 | 24.39 |
| ss_hot | 127 | 28.489 | 28.745 | +0.90 | 23.41 | 24.28 |
| ff_cold | 0 | 14.126 | 14.207 | +0.58 | 16.54 | 16.91 |
| ff_cold | 36 (near 20 MHz) | 20.193 | 20.030 | -0.81 | 15.72 | 16.64 |
| ff_cold | 64 | 24.478 | 24.303 | -0.71 | 15.64 | 16.61 |
| ff_cold | 127 | 33.212 | 33.282 | +0.21 | 15.12 | 16.51 |
| ff_hot | 0 | 16.083 | 15.840 | -1.51 | 23.59 | 24.66 |
| ff_hot | 23 (near 20 MHz) | 20.436 | 20.070 | -1.79 | 23.47 | 24.64 |
| ff_hot | 64 | 27.517 | 27.167 | -1.27 | 23.36 | 24.56 |
| ff_hot | 127 | 37.113 | 37.280 | +0.45 | 22.78 | 24.38 |
