# Calibration bench without a reset edge

The first run of the calibration logic's self-checking bench ended its first part (16 MHz) with an
unknown code. The bench had declared rst_n low from time zero, so the simulator saw no falling edge on
it. Every register of taphase_cal has an asynchronous reset on the falling edge of its reset, and the
clk_ref registers were still cleared on their first clock edge with reset low. The clk_osc domain had
no clock during reset, so its synchroniser and its Gray counter kept their unknown start values, and
the counter stayed unknown once the ring ran.

A real flip-flop clears on the level, so this is a bench hazard and the logic is unchanged. The bench
now starts rst_n high and pulls it low, and the reset test starts every input unknown, where the
change from unknown to low is an edge. A bench that drives the logic through d_cosim is not exposed,
because Verilator starts every register at zero.
