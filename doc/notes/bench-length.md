# Bench length against the CPU budget of CI

CI must stay within 180 CPU-minutes, and on a 2-core machine within its 120 minutes of wall time.
The osc bench runs 40 times in a whole sign-off run (five corners, 30 mismatch samples and the
ring fault at five corners), so its length sets most of the budget.

## What settles when

The tt run of the osc bench at code 64 (schematic cells with the extracted stage, 4 us) was cut
after the run at several end times and measured again:

| end | f_osc_mhz | sensor_peak_ua | a_dc_err_mv | pin_dc_err_mv |
|---|---|---|---|---|
| 2.0 us | 22.882 | 19.19 | 12.3 | 53.2 |
| 2.5 us | 22.935 | 18.91 | 8.7 | 15.9 |
| 3.0 us | 22.938 | 19.00 | 6.1 | 29.0 |
| 4.0 us | 22.939 | 19.11 | 3.6 | 5.5 |

Start-up takes 0.1 to 0.26 us and the amplitude loops settle within 1 us, but the pins ring with
the pin servos and the a nodes creep with the a-node servos until about 2.5 us. The same cut of
the four other corners at 2.5 us gave a_dc_err_mv of 5.7 to 10.6 and pin_dc_err_mv of 9.1 to 26.4,
within their rows of 20 and 60 mV, and sensor peaks within 1% of their values at 3 us.

## The osc bench keeps 4 us

A whole sign-off run with the osc bench at 2.5 us (scratch worktree of commit a65cba8 with the model
of the model branch in progress) lost mismatch sample 17 at tt. Its ring starts 2.59 us after en,
because its a nodes and b0 start 100 mV apart and the servos pull them in before the ring grows, so at
2.5 us the comparator had not toggled and the sample printed no figures. clk_follows_ring, met in the
landed run at 4 us, then failed. The same sample, run again to 3.5 us, gave clk_err_pct of 1.26 over
the cycles before 3 us and 0.365 over those before 3.5 us, against the row's 0.5. The osc bench
therefore stays at 4 us, and the range bench, which runs only at the corners, at 2.5 us a code.

## The agc bench keeps 7 us

The agc bench was tried with its step back at 4.5 us and its end at 6 us. Its settling time then
read 0.37 to 0.59 us at tt, ss_cold and ff_cold, against 0.66 to 0.89 us with the step back at 5 us.
The amplitude still creeps as the DC servos settle, so a shorter record takes an earlier "final"
value and reads a shorter settling time. That would have eased the agc_settling row, so the bench
stays at 7 us with the steps at 3 and 5 us.

## The cal bench

The cal bench's transistor deck runs the calibrated code from en to 2.5 us, its neighbour to
3.1 us and the calibrated code again to 3.75 us. At 2.5 us the frequency still drifts by up to
0.3%/us (0.29% between the two readings of code 78 at ss_cold), which is a large share of a code
step of 0.6 to 1%. The step is taken against the mean of the two readings of the calibrated code,
which removes a linear drift. Read once, before the neighbour, the same ss_cold step read 0.33%
where the mean gives 0.61%.
