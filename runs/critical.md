# taphase critical C2/C1

The critical C2/C1 ratio is the smallest ratio at which the ring still starts from its kick and grows with the amplitude loops held off. The whole macro runs on the bench fixture at code 64 through `signoff sim` of the critical bench, so the three ring stages are the drawn stage as extracted and the other cells are the schematics that sign-off uses. The core is a scratch copy (`build/sweep/critical/taphase_core.spice`) in which the three aux transconductors take their tail bias from vssa, so their tails carry no current, and each a node carries a capacitor that raises its C1 from the drawn 13.4 um to the searched side by the kit's MIM law at the corner.

The search halves the bracket of sides from 13.4 to 18.2 um five times at each corner. Each run lasts 1.4 us with enable at 100 ns. The ring is taken to start when the peak-to-peak of v(a0) - v(b0) from 1.2 to 1.4 us is at least 0.8 times that from 0.4 to 0.6 us and at least 5 mV. A ring that decays more slowly than about 0.28 per us therefore counts as started, so the critical ratio can read slightly low. The critical side is the middle of the last bracket.

C2/C1 is the ratio of the node capacitances: each MIM by the kit's law at the corner's capacitance, plus the wiring that the extraction puts on a (62.7 fF) and b (95.1 fF) with the core's estimated aux loads. The extra wiring that a larger C1 plate would bring is not added. C2 is 27.74 um square.

## Run

| Item | Value |
| --- | --- |
| Command | `make critical` (`tclsh sweeps/sweep.tcl critical -jobs 2 -out runs`) |
| Commit | ca37a9f |
| Date | 2026-12-25 04:45 UTC |
| Minutes | 21 |

## Results

| Corner | Critical C1 side (um) | Critical C2/C1 (bracket) | Design C2/C1 | Design over critical |
| --- | --- | --- | --- | --- |
| tt | 15.57 | 2.963 (2.938 to 2.988) | 3.840 | 1.296 |
| ss_cold | 15.27 | 3.070 (3.044 to 3.097) | 3.854 | 1.255 |
| ss_hot | 15.57 | 2.967 (2.941 to 2.992) | 3.854 | 1.299 |
| ff_cold | 15.57 | 2.955 (2.931 to 2.980) | 3.820 | 1.293 |
| ff_hot | 15.73 | 2.906 (2.882 to 2.931) | 3.820 | 1.314 |

The worst critical ratio is 3.070 at ss_cold, where the design's C2/C1 is 3.854, 1.26 times the critical ratio. The specification's plan asks 1.1 to 1.2 times the worst critical ratio over the corners and the mismatch samples, and this record covers the corners alone.

## Search

| Corner | C1 side (um) | C2/C1 | Early a0 - b0 (mVpp) | Late a0 - b0 (mVpp) | Verdict |
| --- | --- | --- | --- | --- | --- |
| tt | 15.8 | 2.889 | 73.6 | 37.2 | no start |
| tt | 14.6 | 3.316 | 198.2 | 198.0 | starts |
| tt | 15.2 | 3.092 | 133.9 | 133.8 | starts |
| tt | 15.5 | 2.988 | 101.8 | 89.7 | starts |
| tt | 15.65 | 2.938 | 87.2 | 62.7 | no start |
| ss_cold | 15.8 | 2.892 | 62.1 | 20.0 | no start |
| ss_cold | 14.6 | 3.324 | 153.9 | 153.2 | starts |
| ss_cold | 15.2 | 3.097 | 102.9 | 92.7 | starts |
| ss_cold | 15.5 | 2.992 | 81.2 | 52.8 | no start |
| ss_cold | 15.35 | 3.044 | 91.8 | 73.1 | no start |
| ss_hot | 15.8 | 2.892 | 72.0 | 32.0 | no start |
| ss_hot | 14.6 | 3.324 | 208.3 | 207.8 | starts |
| ss_hot | 15.2 | 3.097 | 136.1 | 135.5 | starts |
| ss_hot | 15.5 | 2.992 | 100.7 | 84.4 | starts |
| ss_hot | 15.65 | 2.941 | 85.6 | 55.8 | no start |
| ff_cold | 15.8 | 2.882 | 66.6 | 29.2 | no start |
| ff_cold | 14.6 | 3.304 | 179.3 | 176.9 | starts |
| ff_cold | 15.2 | 3.083 | 120.6 | 118.5 | starts |
| ff_cold | 15.5 | 2.980 | 91.7 | 77.9 | starts |
| ff_cold | 15.65 | 2.931 | 78.7 | 52.2 | no start |
| ff_hot | 15.8 | 2.882 | 88.9 | 58.1 | no start |
| ff_hot | 14.6 | 3.304 | 243.8 | 241.3 | starts |
| ff_hot | 15.2 | 3.083 | 169.5 | 170.2 | starts |
| ff_hot | 15.5 | 2.980 | 126.4 | 124.0 | starts |
| ff_hot | 15.65 | 2.931 | 107.2 | 93.6 | starts |
