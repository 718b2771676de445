# Phase order of the stages

The first osc run reported a spacing error of 120 degrees: each stage of the ring leads the stage before
it by 120 degrees, so stage 1 carries the 240 degree phase. The measurement reads the lag of each pin
behind the one before, and a swapped order shows as an error of 120 degrees, as intended.

In `taphase_core` the sensor outputs of stage 2 drive iout_p1 and iout_n1, and those of stage 1 drive
iout_p2 and iout_n2.

The figures come from scratch ngspice runs of the schematic netlists at the corners named, which are not kept under runs/.
