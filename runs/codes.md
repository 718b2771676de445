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
| Command | `tclsh flow/sweep.tcl codes -jobs 4` |
| Source | uncommitted on 2f79079 (4 files changed, 62 insertions(+), 55 deletions(-), 2 untracked) |
| Netlists (md5) | spice/taphase.spice 29b97147, spice/taphase_core.spice 83f61df1, benches/fixture.spice 6a7aef56, build/xschem/taphase_ota.spice c00b17ea, build/xschem/taphase_gl.spice dfb44ce1, build/xschem/taphase_dac.spice 83f8e3a5, build/xschem/taphase_comp.spice b9c8674c, build/xschem/taphase_vmid.spice 8a2f9c45 |
| Date | 2026-12-24 04:18 |

## Corners

| Corner | Process | Supply (V) | Temperature (C) | Resistors | MIM caps |
| --- | --- | --- | --- | --- | --- |
| tt | tt | 1.8 | 27 | typical | typical |

## Results

| Corner | Variant | Code | Start-up (us) | THD (dBc) | Sensor peak (uA) | f (MHz) | Phase error (deg) | Remark |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | design | 0 | 0.211 | -27.502 | 18.785 | 11.820 | 0.000 |  |
| tt | design | 64 | 0.186 | -25.989 | 19.977 | 20.304 | 0.000 |  |
| tt | design | 127 | 0.171 | -25.242 | 20.081 | 27.760 | 0.000 |  |
| tt | k0 | 0 | 0.398 | -21.778 | 26.138 | 5.835 | 0.002 |  |
| tt | k0 | 64 | 0.251 | -17.763 | 26.575 | 10.495 | 0.000 |  |
| tt | k0 | 127 | 0.202 | -18.319 | 26.468 | 14.641 | 0.000 |  |
| tt | kick | 64 | 0.173 | -25.890 | 20.058 | 20.294 | 0.016 |  |
| tt | a0_only | 64 | 0.173 | -25.910 | 20.040 | 20.302 | 0.007 |  |

The oscillator measurement accepts any current with 12 crossings and a 1 uA peak. A run is remarked as not steady when its phase error exceeds 30 degrees or its start-up is not over 1 us before the end of the record, because its figures then describe a dying or irregular ring.

## Failed runs

Every run was simulated and measured.
