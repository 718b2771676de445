# taphase frequency spread

The ring frequency of the taphase core is measured against its bias current at every corner. The core runs alone with its real mid-supply reference, the bench electrodes and enable at 100 ns. Its nbias is fed from an ideal current into a diode-connected sky130_fd_pr__nfet_01v8 L=1 W=9 nf=9, and sbias from a 10 uA PTAT current into a like diode. The same absolute currents are applied at every corner, and each run lasts 3 us. The frequency is the oscillator measurement's f_osc_mhz.

## Run

| Item | Value |
| --- | --- |
| Command | `tclsh flow/sweep.tcl spread -jobs 3` |
| Source | uncommitted on 9a19fa6 (8 files changed, 93 insertions(+), 11 deletions(-), 11 untracked) |
| Netlists (md5) | spice/taphase.spice 29b97147, spice/taphase_core.spice 83f61df1, benches/fixture.spice 6a7aef56, build/xschem/taphase_ota.spice c00b17ea, build/xschem/taphase_gl.spice dfb44ce1, build/xschem/taphase_dac.spice 83f8e3a5, build/xschem/taphase_comp.spice b9c8674c, build/xschem/taphase_vmid.spice 8a2f9c45 |
| Date | 2026-12-24 04:03 |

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
| ss_cold | 9.956 | 12.857 | 15.622 | 18.273 | 20.823 | 23.283 |
| ss_hot | 8.329 | 10.797 | 13.166 | 15.448 | 17.651 | 19.783 |
| ff_cold | 14.138 | 18.088 | 21.814 | 25.353 | 28.727 | 31.957 |
| ff_hot | 11.478 | 14.762 | 17.884 | 20.869 | 23.733 | 26.490 |

## Derived figures

The DAC current at code c is iref(T) (112 + c) / 176, with iref(T) = 10 uA (T + 273.15) / 300.15. The frequency at a code is interpolated on ln f against ln I, and the end segments are extended where the code current lies outside the swept currents. Alpha is the least-squares slope of ln f against ln I.

| Corner | Alpha | f at code 0 (MHz) | f at code 64 (MHz) | f at code 127 (MHz) | 17 and 23 MHz reached |
| --- | --- | --- | --- | --- | --- |
| tt | 0.858 | 11.44 (6.36 uA) | 16.97 (10.00 uA) | 21.98 (13.58 uA) | no |
| ss_cold | 0.866 | 9.02 (5.37 uA) extrapolated | 13.46 (8.43 uA) | 17.56 (11.45 uA) | no |
| ss_hot | 0.882 | 10.30 (7.59 uA) | 15.37 (11.93 uA) | 20.00 (16.20 uA) extrapolated | no |
| ff_cold | 0.832 | 12.85 (5.37 uA) extrapolated | 18.91 (8.43 uA) | 24.40 (11.45 uA) | yes |
| ff_hot | 0.853 | 14.10 (7.59 uA) | 20.77 (11.93 uA) | 26.77 (16.20 uA) extrapolated | yes |

| Figure | Value |
| --- | --- |
| Spread S at 10 uA, largest over smallest f | 1.6568 |
| Smallest alpha | 0.8316 |
| Required current range (1.353 S)^(1/alpha_min) | 2.6397 |
| DAC range, code 127 over code 0 | 2.1339 |
| DAC range sufficient | no |
| 17 and 23 MHz reached at every corner | no |
| Fastest corner (highest f at code 64) | ff_hot |
| Code for 20 MHz at ff_hot | 56.3 (11.41 uA) |
| DAC step alpha/(112 + c) at that code | 0.507 % (limit 1 %) |

## Failed runs

Every run was simulated and measured.
