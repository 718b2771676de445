# agc bench: the reference step was 14% instead of 10%

The agc bench stepped loop 0's reference by a fixed 118 nA, which was 10% of the reference of the
first detector (1.18 uA at tt). The reference was later cut to 6/7 of an sbias unit (0.86 uA at tt),
and the step was not scaled with it, so the bench stepped by 14% at tt. The larger step left the
loops sharing it out slowly, and agc_settling read 1.015 us at tt in the signoff run of commit
f209647.

The step is now 86 nA, 10% of the reference at 27 C. Scratch agc runs of the working tree (schematic
cells, extracted stage) then gave overshoot 2.6 to 4.0% and settling 0.69 to 0.95 us at the five
corners (0.93 us at tt, 0.95 us at ff_cold).
