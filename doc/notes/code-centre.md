# 20 MHz sits low in the code range at the fast corners

When the DAC was sized, 20 MHz fell near code 64 at tt and at code 40 at ff_hot (note on the DAC
range). The ring now runs faster. The spread record (taphase frequency spread over the code) gives
22.6 MHz at code 64 at tt, and 20 MHz falls at code 46 at tt, 57 at ss_hot, 79 at ss_cold, 37 at
ff_cold and 23 at ff_hot.

The cause is the smaller C1. It was cut from 15.58 um to 13.4 um to give the amplitude loops their
excess over the critical ratio, and the ring frequency rises as C1 falls. At 15.58 um, before the loops,
the osc bench gave 20.63 MHz at tt and code 64 on the extracted stage (note on the extracted loads).

The step of one code is about alpha/(74 + code), so the fast corners now calibrate where the steps are
largest. At ff_hot the step at code 23 is 0.93%, against the 1% limit on the step near 20 MHz, where
the DAC was sized for 0.77%. The range itself is still balanced over the corners: code 0 gives at most
15.7 MHz and code 127 at least 25.1 MHz, about 8% beyond 17 and 23 MHz at each end. A lower nbias
current alone would move that spare from the fast end to the slow one, so a smaller step at ff_hot
needs a finer unit or more codes. The design is not changed yet, and the cal bench's `dac_step_pct` at
ff_hot is the row to watch.
