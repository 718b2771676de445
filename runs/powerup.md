# taphase start-up after power-up

The whole macro runs on the bench fixture at code 64 through `signoff sim` of the powerup bench, on the netlists that sign-off uses. vdda, the receiver's 0.9 V virtual grounds, the code inputs and the PTAT reference rise together from 0 V to their final values in 1 us, with en low. en rises en_delay_us after the ramp ends, and the run goes on 3 us past en. The start-up time is measured as in the osc bench, from en's 50% point until every cycle of each sensor current stays at 90% of its final peak, the peak over the last ten cycles.

A figure shown as none was not printed: the measurement found fewer than twelve whole cycles in the second half of the record, because the ring had stopped or had not settled there, or the run failed (see `build/sweep/powerup/sim.log` and `sim_osc.log`). The vmid and vpin changes are the mean over the last microsecond less the value at the en edge, so they hold the settling still left at en and the shift that the running ring causes. The rows marked settled are the osc bench of the same run, which starts from its DC operating point with en at 100 ns and runs 4 us.

## Run

| Item | Value |
| --- | --- |
| Command | `make powerup` (`tclsh sweeps/sweep.tcl powerup -jobs 8 -out runs -delays 2 4 6`) |
| Commit | 78c3066 |
| Date | 2026-12-26 01:46 UTC |
| Minutes | 22 |

## Start-up against the delay

| en delay (us) | Corners missing 2 us | Worst start-up (us) |
| --- | --- | --- |
| 2 | tt, ss_cold, ss_hot | - |
| 4 | none | 1.714 |
| 6 | none | 1.445 |

Start-up meets 2 us at every corner with en 4 us after the ramp, and at every longer delay of this run.

## Figures

| Corner | en delay (us) | Start-up (us) | Sensor peak (uA) | THD (dBc) | Phase error (deg) | vmid change (mV) | vpin change (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2 | 2.997 | 22.59 | -40.6 | 0.173 | 70.9 | 18.8 |
| tt | 4 | 1.223 | 18.84 | -42.7 | 0.046 | 5.3 | -3.0 |
| tt | 6 | 0.997 | 18.89 | -42.3 | 0.034 | -5.1 | -10.3 |
| tt | settled | 0.097 | 19.11 | -42.1 | 0.004 | - | - |
| ss_cold | 2 | none | none | none | none | 102.0 | 27.1 |
| ss_cold | 4 | 1.714 | 16.38 | -36.7 | 0.052 | 15.8 | 34.5 |
| ss_cold | 6 | 1.431 | 16.07 | -37.5 | 0.064 | -1.5 | 31.1 |
| ss_cold | settled | 0.116 | 16.04 | -37.5 | 0.008 | - | - |
| ss_hot | 2 | none | none | none | none | 112.0 | -2.6 |
| ss_hot | 4 | 1.706 | 23.22 | -36.1 | 0.042 | 20.0 | 10.6 |
| ss_hot | 6 | 1.445 | 23.33 | -37.2 | 0.039 | -0.7 | 14.4 |
| ss_hot | settled | 0.257 | 23.32 | -37.1 | 0.003 | - | - |
| ff_cold | 2 | 1.416 | 15.6 | -44.1 | 0.114 | 35.7 | -10.1 |
| ff_cold | 4 | 0.961 | 15.45 | -44.0 | 0.043 | -0.7 | -8.3 |
| ff_cold | 6 | 0.773 | 15.44 | -43.9 | 0.005 | -5.1 | -4.4 |
| ff_cold | settled | 0.104 | 15.64 | -43.8 | 0.003 | - | - |
| ff_hot | 2 | 1.095 | 23.15 | -42.0 | 0.044 | 38.9 | -9.7 |
| ff_hot | 4 | 0.892 | 23.17 | -41.8 | 0.007 | -1.9 | -7.7 |
| ff_hot | 6 | 0.711 | 23.18 | -41.8 | 0.016 | -7.0 | -4.1 |
| ff_hot | settled | 0.243 | 23.36 | -41.8 | 0.006 | - | - |
