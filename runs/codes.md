# taphase figures at three codes

The whole taphase macro runs on the bench fixture for 4 us with enable at 100 ns, and the oscillator measurement is taken on the three sensor currents. Besides the design as it is, three copies of the core are run. The variants are:

| Variant | Change |
| --- | --- |
| design | the design as it is |
| k0 | gain limiter removed, C1 side 19.505 um for C2/C1 = 2.08 |
| kick | clamps on a0 (to vkick) and b0 (to vmid) alone |
| a0_only | clamp on a0 (to vkick) alone |

## Run

| Item | Value |
| --- | --- |
| Command | `tclsh flow/sweep.tcl codes -jobs 6` |
| Source | uncommitted (no commit yet, 10 paths untracked or changed) |
| Date | 2026-12-24 02:45 |

## Corners

| Corner | Process | Supply (V) | Temperature (C) | Resistors | MIM caps |
| --- | --- | --- | --- | --- | --- |
| tt | tt | 1.8 | 27 | typical | typical |

## Results

| Corner | Variant | Code | Start-up (us) | THD (dBc) | Sensor peak (uA) | f (MHz) | Phase error (deg) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | design | 0 | 3.681 | 15.165 | 5.585 | 3.405 | 235.298 |
| tt | design | 64 | 3.877 | 15.675 | 2.279 | 3.024 | 214.300 |
| tt | design | 127 | 0.721 | 15.602 | 2.225 | 19.268 | 65.157 |
| tt | k0 | 0 | 0.229 | -18.098 | 52.627 | 12.591 | 0.000 |
| tt | k0 | 64 | 0.158 | -22.881 | 48.909 | 18.587 | 0.001 |
| tt | k0 | 127 | 0.140 | -25.568 | 44.243 | 23.455 | 0.002 |
| tt | kick | 64 | 3.426 | 21.674 | 2.168 | 4.724 | 231.093 |
| tt | a0_only | 64 | 3.426 | 21.575 | 2.121 | 4.726 | 230.876 |

## Failed runs

Every run was simulated and measured.
