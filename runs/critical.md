# taphase start-up margin

The whole taphase macro runs on the bench fixture at code 64 with enable at 100 ns, while the side of the three C1 capacitors is swept. Each run lasts 5 us. The peak-to-peak of v(a0) - v(b0) is taken between 1.0 and 1.5 us and between 4.5 and 5.0 us, and the natural log of the late over the early envelope is the growth.

A ring that has reached its limit amplitude before 1 us neither grows nor decays, so its growth sits near zero on either side. A run is therefore taken to start when its late envelope is at least half the early one (-0.693 in log) and at least 5 mVpp. A run that has decayed to the floor before 1 us reads a growth of noise, and it is taken as no start whatever its sign. The critical side is interpolated on the growth, at the half-envelope level, between the first pair of sides whose verdicts differ.

C2/C1 is computed from the kit's MIM law, C = W L 2e-15 + (W + L) 3.8e-16 F, plus the wire loads of the core netlist (15 fF on each a node and 10 fF on each b node). C2 is 28.4 by 28.4 um, so C2 is 1644.7 fF with its wire.

## Run

| Item | Value |
| --- | --- |
| Command | `tclsh flow/sweep.tcl critical -jobs 5 -sides 16.0:16.8:0.1` |
| Source | uncommitted on 7008570 (8 files changed, 254 insertions(+), 149 deletions(-), 19 untracked) |
| Netlists (md5) | spice/taphase.spice 29b97147, spice/taphase_core.spice 062bbb33, benches/fixture.spice 6a7aef56, build/xschem/taphase_ota.spice cf68ac19, build/xschem/taphase_gl.spice dfb44ce1, build/xschem/taphase_dac.spice 83f8e3a5, build/xschem/taphase_comp.spice b9c8674c, build/xschem/taphase_vmid.spice 8a2f9c45 |
| Date | 2026-12-24 03:31 |

## Corners

| Corner | Process | Supply (V) | Temperature (C) | Resistors | MIM caps |
| --- | --- | --- | --- | --- | --- |
| tt | tt | 1.8 | 27 | typical | typical |

## Growth against C1 side

| Corner | C1 side (um) | C2/C1 | Early a0-b0 (mVpp) | Late a0-b0 (mVpp) | ln growth | Verdict |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 16 | 3.0505 | 192.83 | 192.73 | -0.0005 | starts |
| tt | 16.1 | 3.0142 | 181.50 | 181.34 | -0.0009 | starts |
| tt | 16.2 | 2.9785 | 169.67 | 169.39 | -0.0016 | starts |
| tt | 16.3 | 2.9434 | 157.32 | 156.72 | -0.0038 | starts |
| tt | 16.4 | 2.9090 | 144.05 | 143.04 | -0.0070 | starts |
| tt | 16.5 | 2.8752 | 130.18 | 127.91 | -0.0175 | starts |
| tt | 16.6 | 2.8419 | 115.28 | 110.37 | -0.0435 | starts |
| tt | 16.7 | 2.8092 | 98.64 | 87.51 | -0.1197 | starts |
| tt | 16.8 | 2.7771 | 79.50 | 23.17 | -1.2328 | no start |

## Derived figures

| Corner | Figure | Value |
| --- | --- | --- |
| tt | Critical C1 side (um) | 16.752 |
| tt | Critical C2/C1 | 2.7926 |
| tt | 1.04 times critical C2/C1 | 2.9043 |
| tt | C1 side for 1.04 times critical (um) | 16.414 |
| tt | C2/C1 of the design (side 16.0 um) | 3.0505 (1.0924 times critical) |

## Failed runs

Every run was simulated and measured.
