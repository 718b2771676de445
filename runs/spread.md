# taphase frequency spread

The ring frequency of the taphase core is measured against its bias current at every corner. The core runs alone with its real mid-supply reference, the bench electrodes and enable at 100 ns. Its nbias is fed from an ideal current into a diode-connected sky130_fd_pr__nfet_01v8 L=1 W=9 nf=9, and sbias from a 10 uA PTAT current into a like diode. The same absolute currents are applied at every corner, and each run lasts 3 us. The frequency is the oscillator measurement's f_osc_mhz.

## Run

| Item | Value |
| --- | --- |
| Command | `tclsh flow/sweep.tcl spread -jobs 6` |
| Source | uncommitted (no commit yet, 10 paths untracked or changed) |
| Date | 2026-12-24 02:53 |

## Corners

| Corner | Process | Supply (V) | Temperature (C) | Resistors | MIM caps |
| --- | --- | --- | --- | --- | --- |
| tt | tt | 1.8 | 27 | typical | typical |
| ss_cold | ss | 1.7 | -20 | high | high |
| ss_hot | ss | 1.7 | 85 | high | high |
| ff_cold | ff | 1.9 | -20 | low | low |
| ff_hot | ff | 1.9 | 85 | low | low |

## Frequency (MHz) against nbias current

| Corner | 6 uA | 8 uA | 10 uA | 12 uA | 14 uA | 16 uA |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 12.237 | 15.743 | 19.053 | 22.200 | 25.204 | 28.085 |
| ss_cold | 10.102 | 13.082 | 15.923 | 18.609 | 21.062 | 23.249 |
| ss_hot | 8.662 | 11.225 | 13.681 | 16.038 | 18.299 | 20.434 |
| ff_cold | no oscillation | no oscillation | no oscillation | no oscillation | no oscillation | no oscillation |
| ff_hot | 14.012 | 18.075 | 21.904 | 25.527 | 28.970 | 32.258 |

## Derived figures

The DAC current at code c is iref(T) (112 + c) / 176, with iref(T) = 10 uA (T + 273.15) / 300.15. The frequency at a code is interpolated on ln f against ln I, and the end segments are extended where the code current lies outside the swept currents. Alpha is the least-squares slope of ln f against ln I.

| Corner | Alpha | f at code 0 (MHz) | f at code 64 (MHz) | f at code 127 (MHz) | 17 and 23 MHz reached |
| --- | --- | --- | --- | --- | --- |
| tt | 0.847 | 12.88 (6.36 uA) | 19.05 (10.00 uA) | 24.58 (13.58 uA) | yes |
| ss_cold | 0.854 | 9.14 (5.37 uA) extrapolated | 13.70 (8.43 uA) | 17.88 (11.45 uA) | no |
| ss_hot | 0.876 | 10.71 (7.59 uA) | 15.96 (11.93 uA) | 20.65 (16.20 uA) extrapolated | no |
| ff_cold | n/a | n/a | n/a | n/a | n/a |
| ff_hot | 0.850 | 17.26 (7.59 uA) | 25.41 (11.93 uA) | 32.59 (16.20 uA) extrapolated | no |

| Figure | Value |
| --- | --- |
| Spread S at 10 uA, largest over smallest f over tt, ss_cold, ss_hot, ff_hot only (ff_cold has no fit) | 1.6011 |
| Smallest alpha over tt, ss_cold, ss_hot, ff_hot only (ff_cold has no fit) | 0.8470 |
| Required current range (1.353 S)^(1/alpha_min) over tt, ss_cold, ss_hot, ff_hot only (ff_cold has no fit) | 2.4908 |
| DAC range, code 127 over code 0 | 2.1339 |
| DAC range sufficient over tt, ss_cold, ss_hot, ff_hot only (ff_cold has no fit) | no |
| 17 and 23 MHz reached at every corner | not known, a corner has no fit |
| Fastest corner (highest f at code 64) | ff_hot |
| Code for 20 MHz at ff_hot | 20.7 (9.00 uA) |
| DAC step alpha/(112 + c) at that code | 0.641 % (limit 1 %) |

## Failed runs

| Run | Status | Reason |
| --- | --- | --- |
| ff_cold_i6 | no oscillation | i(vsense0): peak 8.872860431121962e-7 below 1e-6 (no oscillation) |
| ff_cold_i8 | no oscillation | i(vsense0): peak 6.053202536963604e-7 below 1e-6 (no oscillation) |
| ff_cold_i10 | no oscillation | i(vsense0): peak 4.7065331162199804e-7 below 1e-6 (no oscillation) |
| ff_cold_i12 | no oscillation | i(vsense0): peak 3.960616046943764e-7 below 1e-6 (no oscillation) |
| ff_cold_i14 | no oscillation | i(vsense0): peak 3.681162009056991e-7 below 1e-6 (no oscillation) |
| ff_cold_i16 | no oscillation | i(vsense0): peak 3.6423355932043147e-7 below 1e-6 (no oscillation) |
