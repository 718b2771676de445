# taphase at codes 0, 64 and 127

The ring frequency, the mean sensor peak and the worst THD of the three sensor currents are taken at codes 0, 64 and 127 at the five corners, with the amplitude loops in. They come from `signoff sim` of the osc bench (code 64, 4 us) and the range bench (codes 0 and 127, 3 us each from a fresh start), on the netlists that sign-off uses, and each is measured over the last ten cycles of its run.

A figure shown as none was not printed, because its ring did not oscillate or its run failed (see `build/sweep/codes/sim.log`).

## Run

| Item | Value |
| --- | --- |
| Command | `make codes` (`tclsh sweeps/sweep.tcl codes -jobs 2 -out runs`) |
| Commit | 4d244c0 |
| Date | 2026-12-25 05:11 UTC |
| Minutes | 39 |

## Figures

| Corner | Code | f (MHz) | Sensor peak (uA) | THD (dBc) |
| --- | --- | --- | --- | --- |
| tt | 0 | 13.000 | 19.45 | -37.5 |
| tt | 64 | 22.665 | 19.54 | -42.9 |
| tt | 127 | 30.782 | 19.36 | -40.5 |
| ss_cold | 0 | 10.525 | 15.95 | -36.6 |
| ss_cold | 64 | 18.391 | 16.41 | -37.5 |
| ss_cold | 127 | 24.988 | 16.80 | -38.2 |
| ss_hot | 0 | 12.014 | 23.48 | -33.4 |
| ss_hot | 64 | 20.902 | 23.96 | -37.1 |
| ss_hot | 127 | 28.247 | 24.23 | -39.8 |
| ff_cold | 0 | 13.887 | 16.66 | -39.9 |
| ff_cold | 64 | 24.205 | 15.84 | -39.6 |
| ff_cold | 127 | 32.903 | 15.36 | -34.4 |
| ff_hot | 0 | 15.657 | 24.00 | -38.7 |
| ff_hot | 64 | 27.177 | 23.87 | -40.9 |
| ff_hot | 127 | 36.729 | 23.41 | -35.0 |

## Rows as signoff judged them

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up: enable to 90% of final amplitude, every corner, extracted core | at most 2 | 0.32539 | us | ss_cold | 0.24941 | 0.32539 | met on the schematic |
| Worst phase spacing error from 120 degrees, every corner | at most 2 | 0.0036968 | deg | ss_hot | 0.0014807 | 0.0036968 | met on the schematic |
| Worst THD of the three sensor currents, every corner, extracted core | at most -26 | -37.134 | dBc | ss_hot | -42.901 | -37.134 | met on the schematic |
| Frequency at the lowest code (code range reaches 17 MHz), every corner | at most 17 | 15.654 | MHz | ff_hot | 10.531 | 15.654 | met on the schematic |
| Frequency at the highest code (code range reaches 23 MHz), every corner | at least 23 | 24.984 | MHz | ss_cold | 24.984 | 36.721 | met on the schematic |
| Mean peak of the three sensor currents, typical | at least 18, at most 22 | 19.537 | uA | tt | 19.537 | 19.537 | met on the schematic |
| Mean peak of the three sensor currents, every corner | at least 15, at most 25 | 15.835 | uA | ff_cold | 15.835 | 23.956 | met on the schematic |
| Stretch: worst THD of the sensor currents, every corner | at most -35 | -37.134 | dBc | ss_hot | -42.901 | -37.134 | met on the schematic (stretch) |
| Stretch: worst phase spacing error, every corner | at most 1 | 0.0036968 | deg | ss_hot | 0.0014807 | 0.0036968 | met on the schematic (stretch) |
| Ring: a0 - b0 peak to peak over the last microsecond, every corner | at least 20 | 86.284 | mV | ff_cold | 86.284 | 115.24 | met on the schematic |
| Mean sensor peak at code 0, every corner: the sensor current must not follow the code | at least 15, at most 25 | 15.952 | uA | ss_cold | 15.952 | 23.999 | met on the schematic |
| Mean sensor peak at code 127, every corner: the sensor current must not follow the code | at least 15, at most 25 | 15.356 | uA | ff_cold | 15.356 | 24.233 | met on the schematic |
| Worst a node's average from vmid, every corner | at most 20 | 5.6574 | mV | ss_hot | 2.2447 | 5.6574 | met on the schematic |
| Worst sensor pin's average from vmid, every corner | at most 60 | 38.952 | mV | ss_cold | 19.712 | 38.952 | met on the schematic |
