# taphase frequency spread over the code

The ring frequency is taken at five codes at the five corners with the amplitude loops in, from `signoff sim` of the spread bench on the netlists that sign-off uses. The bench enables the whole macro at 100 ns on the bench fixture, holds code 0 to 2.5 us, and then steps through codes 32, 64, 96 and 127, 1 us each, in one transient. Each frequency is timed over four cycles of the stage 0 sensor current, from 1.8 us after enable at code 0 and from 0.4 us after each later step. The nbias current is iref (74 + code) / 112, with iref 10 uA at 27 C and proportional to absolute temperature.

The drift is the rise in frequency from the first two of the four cycles to the last two. A drift well under the step between adjacent codes shows that the loops and servos had settled.

## Run

| Item | Value |
| --- | --- |
| Command | `make spread` (`tclsh sweeps/sweep.tcl spread -jobs 2 -out runs`) |
| Commit | 92d1c37 |
| Date | 2026-12-25 05:53 UTC |
| Minutes | 23 |

## Frequency (MHz) against code

| Corner | code 0 | code 32 | code 64 | code 96 | code 127 |
| --- | --- | --- | --- | --- | --- |
| tt | 13.026 | 18.015 | 22.632 | 26.916 | 30.767 |
| ss_cold | 10.511 | 14.605 | 18.378 | 21.892 | 25.061 |
| ss_hot | 12.000 | 16.648 | 20.909 | 24.843 | 28.360 |
| ff_cold | 13.926 | 19.229 | 24.159 | 28.719 | 32.828 |
| ff_hot | 15.679 | 21.654 | 27.137 | 32.179 | 36.682 |

The frequency at code 64 spans 18.378 to 27.137 MHz over the corners. Code 0 gives at most 15.679 MHz and code 127 at least 25.061 MHz, against the 17 and 23 MHz that the code range must reach.

## Code for 20 MHz

The code is interpolated on ln f against ln(74 + code) between the neighbouring codes, and the step is the frequency change of one code there.

| Corner | Code for 20 MHz, step |
| --- | --- |
| tt | 45.6, step 0.72 % |
| ss_cold | 78.6, step 0.55 % |
| ss_hot | 57.1, step 0.66 % |
| ff_cold | 36.9, step 0.78 % |
| ff_hot | 23.0, step 0.93 % |

## Drift

| Corner | Code | f (MHz) | Drift (%) |
| --- | --- | --- | --- |
| tt | 0 | 13.026 | -0.08 |
| tt | 32 | 18.015 | 0.01 |
| tt | 64 | 22.632 | 0.05 |
| tt | 96 | 26.916 | 0.02 |
| tt | 127 | 30.767 | 0.01 |
| ss_cold | 0 | 10.511 | 0.26 |
| ss_cold | 32 | 14.605 | 0.03 |
| ss_cold | 64 | 18.378 | 0.07 |
| ss_cold | 96 | 21.892 | 0.04 |
| ss_cold | 127 | 25.061 | 0.02 |
| ss_hot | 0 | 12.000 | 0.10 |
| ss_hot | 32 | 16.648 | 0.04 |
| ss_hot | 64 | 20.909 | 0.04 |
| ss_hot | 96 | 24.843 | 0.01 |
| ss_hot | 127 | 28.360 | 0.00 |
| ff_cold | 0 | 13.926 | -0.40 |
| ff_cold | 32 | 19.229 | -0.04 |
| ff_cold | 64 | 24.159 | 0.07 |
| ff_cold | 96 | 28.719 | 0.04 |
| ff_cold | 127 | 32.828 | 0.03 |
| ff_hot | 0 | 15.679 | -0.08 |
| ff_hot | 32 | 21.654 | 0.04 |
| ff_hot | 64 | 27.137 | 0.04 |
| ff_hot | 96 | 32.179 | 0.02 |
| ff_hot | 127 | 36.682 | 0.02 |
