# taphase frequency spread

The ring frequency of the taphase core is measured against its bias current at every corner. The core runs alone with its real mid-supply reference, the bench electrodes and enable at 100 ns. Its nbias is fed from an ideal current into 9 diode-connected units of sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1, as in the DAC, and sbias from a 10 uA PTAT current into a like diode. The same absolute currents are applied at every corner, and each run lasts 3 us. The frequency is the oscillator measurement's f_osc_mhz.

## Run

| Item | Value |
| --- | --- |
| Command | `tclsh flow/sweep.tcl spread -jobs 3` |
| Source | uncommitted on 2f79079 (2 files changed, 15 insertions(+), 8 deletions(-), 2 untracked) |
| Netlists (md5) | spice/taphase.spice 29b97147, spice/taphase_core.spice 83f61df1, benches/fixture.spice 6a7aef56, build/xschem/taphase_ota.spice c00b17ea, build/xschem/taphase_gl.spice dfb44ce1, build/xschem/taphase_dac.spice 83f8e3a5, build/xschem/taphase_comp.spice b9c8674c, build/xschem/taphase_vmid.spice 8a2f9c45 |
| Date | 2026-12-24 04:17 |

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
| tt | 10.858 | 13.989 | 16.968 | 19.817 | 22.551 | 25.181 |
| ss_cold | 10.707 | 13.752 | 16.636 | 19.386 | 22.019 | 24.549 |
| ss_hot | 8.856 | 11.428 | 13.881 | 16.233 | 18.495 | 20.677 |
| ff_cold | 13.142 | 16.901 | 20.471 | 23.879 | 27.144 | 30.281 |
| ff_hot | 10.787 | 13.939 | 16.951 | 19.843 | 22.629 | 25.320 |

## Derived figures

The DAC current at code c is iref(T) (74 + c) / 112, with iref(T) = 10 uA (T + 273.15) / 300.15. The frequency at a code is interpolated on ln f against ln I, and the end segments are extended where the code current lies outside the swept currents. Alpha is the least-squares slope of ln f against ln I.

| Corner | Alpha | f at code 0 (MHz) | f at code 64 (MHz) | f at code 127 (MHz) | 17 and 23 MHz reached |
| --- | --- | --- | --- | --- | --- |
| tt | 0.858 | 11.82 (6.61 uA) | 20.26 (12.32 uA) | 27.69 (17.95 uA) extrapolated | yes |
| ss_cold | 0.846 | 10.04 (5.57 uA) extrapolated | 17.18 (10.39 uA) | 23.46 (15.14 uA) | yes |
| ss_hot | 0.865 | 11.28 (7.88 uA) | 19.27 (14.70 uA) | 26.38 (21.41 uA) extrapolated | yes |
| ff_cold | 0.851 | 12.32 (5.57 uA) extrapolated | 21.15 (10.39 uA) | 28.94 (15.14 uA) | yes |
| ff_hot | 0.870 | 13.76 (7.88 uA) | 23.58 (14.70 uA) | 32.35 (21.41 uA) extrapolated | yes |

| Figure | Value |
| --- | --- |
| Spread S at 10 uA, largest over smallest f | 1.4747 |
| Smallest alpha | 0.8460 |
| Required current range (1.353 S)^(1/alpha_min) | 2.2626 |
| DAC range, code 127 over code 0 | 2.7162 |
| DAC range sufficient | yes |
| 17 and 23 MHz reached at every corner | yes |
| Fastest corner (highest f at code 64) | ff_hot |
| Code for 20 MHz at ff_hot | 39.7 (12.11 uA) |
| DAC step alpha/(74 + c) at that code | 0.765 % (limit 1 %) |

## Failed runs

Every run was simulated and measured.
