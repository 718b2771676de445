# The model's comparator at rest

`make cal-parts` (runs/cal-parts.md, commit 2200a10) runs the calibration logic on the model for a
part whose ring never starts. The logic must then count zero, re-kick, count zero again and raise
err. It did not: at 225 us it was still searching, with bits 6 and 5 kept.

The model's comparator is clk_osc = vdda/2 (1 + tanh(2 comp_gain (a0 - b0)/vdda)). With the ring
stopped the servos pull a0 and b0 together, so clk_osc rests at vdda/2, between the thresholds of the
adc_bridge that feeds the logic (0.4 and 0.6 vdda). Small moves of a0 - b0 then take it across a
threshold now and then (1.76 V at 98.6 us), and the logic counts those stray edges.

The transistor comparator has an input offset and rests at one rail. The fix is to give the model's
comparator the offset that the fit can measure on the comparator cell, or a small hysteresis, so that
a stopped ring gives no edges. It is listed in `signoff/pending` (model_comparator). The logic's own
bench covers the dead ring with a clock that stops cleanly, and there it ends in err.
