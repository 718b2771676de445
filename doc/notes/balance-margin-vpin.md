# Balance servo: phase margin lost to vpin

The balance servo integrates r - vpin, where r is the stage's unit replica returned through about
100 kOhm (res_high_po, L=108) and 0.8 pF, and steers its trim pair into the two sensor diodes. At the
crossing ff_hot_rc_high (ff, 1.9 V, 85 C, resistors and MIM high) the servo bench gave a phase margin
of 57.4 degrees at 282 kHz against 60.

## Cause

The loop was split at its inner nodes (the integrator output vs, the sensor diode e1, the replica
current and r - vpin) in a copy of the servo bench at that crossing. Beyond the integrator's own 90
degrees, the loop lagged 32.6 degrees at 282 kHz:

| part of the loop | lag at 282 kHz (deg) |
|---|---|
| integrator, its mirror pole at xi | 5.2 |
| trim pair into the sensor diodes | 0.8 |
| replica copy, e1 to o_rep | 0.0 |
| r-node pole (R with 0.8 pF and the gate and drain loads, near 1.3 MHz) | 12.1 |
| vpin seen through the grounded replica MIM | 14.6 |

The last entry was not one of the expected poles. A trim step moves the stage's whole sensor output,
and both the p pin's current (four times the replica's, through its 150 kOhm leg) and the replica's
own current return into the vpin divider (about 45 kOhm with 3.6 pF). vpin therefore moves with the
trim in the same sense as r (at DC, r moves 2.7 times vs and vpin 1.4 times). With the replica MIM on
ground, r cannot follow vpin above the r-node corner, so the integrator sees a high-pass copy of
vpin's movement against the replica, and that copy lags the replica signal. The crossing with
resistors and MIM high is the worst case because both the r-node corner and the vpin source
resistance move the wrong way there.

## Fix

The replica MIM now returns to vpin like its resistor, in the core netlist and in the servo bench's
copy of the replica network. The integrator then sees the replica current through R parallel C
alone, and vpin drops out of r - vpin at every frequency. Only the r-node pole and the integrator's
mirror pole are left, and the margin at the worst crossing is 68.5 degrees. The DC operating point is
exactly as before, so the integrator offset, the trim range and the pin DC that the servo holds do not
change. The 20 MHz replica currents now flow into vpin, but the three are 120 degrees apart and
mostly cancel there (vpin ripple 1.2 mV peak to peak at tt against 0.3 mV before, with r - vpin at
102 mV peak to peak in both).

The unity-gain frequency rises by 3 to 18 percent, because vpin's movement no longer takes away part
of the loop gain near unity. It stays below 400 kHz at every corner and crossing. The integrator and
its 0.65 pF are unchanged.

| corner | PM before (deg) | UGF before (kHz) | PM after (deg) | UGF after (kHz) |
|---|---|---|---|---|
| tt | 65.1 | 271.8 | 73.9 | 295.4 |
| ss_cold | 65.2 | 226.8 | 74.6 | 245.7 |
| ss_hot | 66.5 | 202.8 | 75.5 | 217.6 |
| ff_cold | 65.9 | 341.0 | 73.7 | 369.6 |
| ff_hot | 67.1 | 302.7 | 74.7 | 324.7 |
| ss_1v9_hot | 64.1 | 223.7 | 73.8 | 244.2 |
| ff_1v7_cold | 67.0 | 323.0 | 74.6 | 347.1 |
| ss_cold_rc_low | 73.4 | 229.1 | 79.0 | 236.3 |
| ff_hot_rc_high | 57.4 | 282.2 | 68.5 | 332.4 |

## Start-up at tt

The servo bench breaks only servo 0, and the other two stay closed. During start-up the three servos
act together on vpin, so before the fix their common movement met about three times the vpin term
of the single loop (a reading of the circuit, not a measured figure), and the pins rang. Now vpin
drops out of r - vpin, so the common movement should have the single loop's margin.
The osc bench at tt (code 64, schematic netlists, the stage extracted) gave:

| figure | before | after |
|---|---|---|
| ring_swing_mv | 168.06 | 168.07 |
| thd_dbc | -26.853 | -26.856 |
| sensor_peak_ua | 18.574 | 18.574 |
| phase_err_deg | 0.0064 | 0.0038 |
| f_osc_mhz | 19.883 | 19.882 |
| a_dc_err_mv | 5.678 | 5.677 |
| pin_dc_err_mv | 24.63 | 25.97 |

The ring is unchanged. The pin figure is 1.3 mV higher because the pins are still settling at the end
of the 4 us run in both versions. They follow the a nodes, which approach vmid with a time constant of
about 1.2 us (a0 is 27.6 mV below vmid in the second half microsecond and 5.6 mV below it at
3.5 to 4 us, the same in both). In quarter-microsecond averages, the pins start near +450 mV in
both versions. Before the fix they then swung to -127 mV and back to +86 mV and were falling fast
through the measured window. After it they come to within 14 mV of vmid by 1.25 us without
undershoot, rise to +71 mV with the a nodes' drift and fall off more slowly. Runs of the same deck to 9 us end at the same
pin DC (worst pin 3.6 mV from vmid after, 3.4 mV before, at 8.5 to 9 us).

These are `signoff sim` runs of the servo bench (schematic netlists, the stage extracted) in a
scratch folder. The loop split and the 9 us runs were made with ngspice on copies of the servo and
osc decks, which are not kept under runs/.
