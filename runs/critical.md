# taphase start-up margin

The whole taphase macro runs on the bench fixture at code 64 with enable at 100 ns, while the side of the three C1 capacitors is swept. Each run lasts 5 us. The peak-to-peak of v(a0) - v(b0) is taken between 1.0 and 1.5 us and between 4.5 and 5.0 us, and the natural log of the late over the early envelope is the growth.

A ring that has reached its limit amplitude before 1 us neither grows nor decays, so its growth sits near zero on either side. A run is therefore taken to start when its late envelope is at least half the early one (-0.693 in log) and at least 5 mVpp. A run that has decayed to the floor before 1 us reads a growth of noise, and it is taken as no start whatever its sign. The critical side is interpolated on the growth, at the half-envelope level, between the first pair of sides whose verdicts differ.

C2/C1 is computed from the kit's MIM law, C = W L 2e-15 + (W + L) 3.8e-16 F, plus the wire loads of the core netlist (15 fF on each a node and 10 fF on each b node). C2 is 28.4 by 28.4 um, so C2 is 1644.7 fF with its wire.

## Run

| Item | Value |
| --- | --- |
| Command | `tclsh flow/sweep.tcl critical -jobs 6` |
| Source | uncommitted (no commit yet, 10 paths untracked or changed) |
| Date | 2026-12-24 02:52 |

## Corners

| Corner | Process | Supply (V) | Temperature (C) | Resistors | MIM caps |
| --- | --- | --- | --- | --- | --- |
| tt | tt | 1.8 | 27 | typical | typical |

## Growth against C1 side

| Corner | C1 side (um) | C2/C1 | Early a0-b0 (mVpp) | Late a0-b0 (mVpp) | ln growth | Verdict |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 15.6 | 3.2025 | 155.29 | 150.29 | -0.0327 | starts |
| tt | 15.7 | 3.1634 | 132.78 | 128.95 | -0.0292 | starts |
| tt | 15.8 | 3.1251 | 68.52 | 6.83 | -2.3063 | no start |
| tt | 15.9 | 3.0875 | 26.68 | 2.07 | -2.5554 | no start |
| tt | 16 | 3.0505 | 10.02 | 1.98 | -1.6223 | no start |
| tt | 16.1 | 3.0142 | 4.54 | 1.72 | -0.9729 | no start |
| tt | 16.2 | 2.9785 | 2.63 | 0.97 | -0.9944 | no start |
| tt | 16.3 | 2.9434 | 1.94 | 0.37 | -1.6582 | no start |
| tt | 16.4 | 2.9090 | 1.68 | 0.70 | -0.8764 | no start |
| tt | 16.5 | 2.8752 | 2.22 | 0.66 | -1.2186 | no start |
| tt | 16.6 | 2.8419 | 1.90 | 0.86 | -0.7915 | no start |
| tt | 16.7 | 2.8092 | 1.77 | 0.97 | -0.6033 | no start |
| tt | 16.8 | 2.7771 | 1.83 | 1.02 | -0.5881 | no start |

## Derived figures

| Corner | Figure | Value |
| --- | --- | --- |
| tt | Critical C1 side (um) | 15.729 |
| tt | Critical C2/C1 | 3.1522 |
| tt | 1.04 times critical C2/C1 | 3.2783 |
| tt | C1 side for 1.04 times critical (um) | 15.411 |
| tt | C2/C1 of the design (side 16.0 um) | 3.0505 (0.9677 times critical) |

## Failed runs

Every run was simulated and measured.
