# taphase start-up margin

The whole taphase macro runs on the bench fixture at code 64 with enable at 100 ns, while the side of the three C1 capacitors is swept. Each run lasts 5 us. The peak-to-peak of v(a0) - v(b0) is taken between 1.0 and 1.5 us and between 4.5 and 5.0 us, and the natural log of the late over the early envelope is the growth.

A ring that has reached its limit amplitude before 1 us neither grows nor decays, so its growth sits near zero on either side. A run is therefore taken to start when its late envelope is at least half the early one (-0.693 in log) and at least 5 mVpp. A run that has decayed to the floor before 1 us reads a growth of noise, and it is taken as no start whatever its sign. The critical side is interpolated on the growth, at the half-envelope level, between the first pair of sides whose verdicts differ.

C2/C1 is computed from the kit's MIM law, C = W L 2e-15 + (W + L) 3.8e-16 F, plus the wire loads of the core netlist (15 fF on each a node and 10 fF on each b node). C2 is 28.4 by 28.4 um, so C2 is 1644.7 fF with its wire.

## Run

| Item | Value |
| --- | --- |
| Command | `tclsh flow/sweep.tcl critical -jobs 8 -sides 16.0:16.8:0.1` |
| Source | uncommitted on 2f79079 (7 files changed, 95 insertions(+), 84 deletions(-), 3 untracked) |
| Netlists (md5) | spice/taphase.spice 29b97147, spice/taphase_core.spice 83f61df1, benches/fixture.spice 6a7aef56, build/xschem/taphase_ota.spice c00b17ea, build/xschem/taphase_gl.spice dfb44ce1, build/xschem/taphase_dac.spice 83f8e3a5, build/xschem/taphase_comp.spice b9c8674c, build/xschem/taphase_vmid.spice 8a2f9c45 |
| Date | 2026-12-24 04:26 |

## Corners

| Corner | Process | Supply (V) | Temperature (C) | Resistors | MIM caps |
| --- | --- | --- | --- | --- | --- |
| tt | tt | 1.8 | 27 | typical | typical |

## Growth against C1 side

| Corner | C1 side (um) | C2/C1 | Early a0-b0 (mVpp) | Late a0-b0 (mVpp) | ln growth | Verdict |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 16 | 3.0505 | 193.87 | 193.54 | -0.0017 | starts |
| tt | 16.1 | 3.0142 | 182.55 | 182.14 | -0.0022 | starts |
| tt | 16.2 | 2.9785 | 170.72 | 170.19 | -0.0031 | starts |
| tt | 16.3 | 2.9434 | 158.37 | 157.51 | -0.0054 | starts |
| tt | 16.4 | 2.9090 | 145.22 | 143.85 | -0.0095 | starts |
| tt | 16.5 | 2.8752 | 131.47 | 128.74 | -0.0210 | starts |
| tt | 16.6 | 2.8419 | 116.53 | 111.26 | -0.0463 | starts |
| tt | 16.7 | 2.8092 | 99.78 | 88.63 | -0.1185 | starts |
| tt | 16.8 | 2.7771 | 80.64 | 26.42 | -1.1159 | no start |

## Derived figures

| Corner | Figure | Value |
| --- | --- | --- |
| tt | Critical C1 side (um) | 16.758 |
| tt | Critical C2/C1 | 2.7906 |
| tt | 1.04 times critical C2/C1 | 2.9022 |
| tt | C1 side for 1.04 times critical (um) | 16.420 |
| tt | C2/C1 of the design (side 16.25 um) | 2.9609 (1.0610 times critical) |

## Failed runs

Every run was simulated and measured.
