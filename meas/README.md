# taphase measurements

The measurement scripts read ngspice transient and AC results written by `wrdata` and print the taphase figures as `name = number` lines, one figure a line. They need only `tclsh` 8.6. Write the waveforms in the testbench with:

```
set wr_singlescale
set wr_vecnames
wrdata osc.txt i(vsense0) i(vsense1) i(vsense2) v(en) v(iout_p0) v(iout_p1) v(iout_p2) v(xdut.a0) v(xdut.a1) v(xdut.a2) v(xdut.b0) v(xdut.vmid) v(clk_osc)
```

The figures other than start-up are taken over the last 10 whole cycles of the record. Variable transient steps are allowed, because waveforms are resampled by linear interpolation where a uniform grid is needed.

## Oscillator figures

```
tclsh meas/osc.tcl osc.txt
```

| Figure | Unit | Definition |
|--------|------|------------|
| `startup_us` | us | time from the 50 % crossing of `v(en)` until every cycle peak stays at or above 90 % of the final peak, worst current |
| `phase_err_deg` | degree | worst deviation from 120 of the lag of current k+1 behind current k (current 2 to current 0 included) |
| `amp_err_pct` | % | worst deviation of a current peak from the mean of the three |
| `thd_dbc` | dBc | harmonics 2 to 9 against the fundamental, worst current |
| `sensor_peak_ua` | uA | mean of the three current peaks |
| `f_osc_mhz` | MHz | oscillation frequency |
| `pin{k}_dc_v`, `pin{k}_min_v`, `pin{k}_max_v` | V | mean, minimum and maximum of pin k |
| `ring_thd_dbc` | dBc | harmonics 2 to 9 of the ring difference `-ring` (a0 - b0) against its fundamental |
| `a_dc_err_mv` | mV | worst distance of the mean of an a node from the mean of vmid |
| `pin_dc_err_mv` | mV | worst distance of the mean of a pin from the mean of vmid |
| `clk_err_pct` | % | distance of the clock frequency from `f_osc_mhz`, relative to `f_osc_mhz` |
| `vagc{k}_v` | V | mean of the loop control `v(xdut.vagc{k})`, one figure for each such column in the file |

A peak is half the peak-to-peak value. Cycles are found from the rising crossings of each current about its own mean. Phase and harmonics come from a DFT over whole cycles on a 0.25 ns grid, so no window function is applied. The lags are wrapped to 0 to 360 degrees, and a reversed phase order therefore reads as lags of 240 and an error of 120.

The ring, DC and clock figures use the same cycles as the sensor figures. The clock frequency is taken from the rising crossings of the clock between half a sensor period before those cycles and half a period after them. A clock with fewer than two crossings there, or one that stops toggling before the end of the cycles, fails the measurement. The `vagc{k}_v` figures are informational, so a file without loop controls simply prints none.

| Option | Default | Meaning |
|--------|---------|---------|
| `-currents` | `{i(vsense0) i(vsense1) i(vsense2)}` | sensor current columns in phase order |
| `-en` | `v(en)` | enable column, or the enable time in s |
| `-en-high` | `1.8` | enable high level in V |
| `-pins` | `{v(iout_p0) v(iout_p1) v(iout_p2)}` | pin voltage columns, may be empty |
| `-min-peak` | `1e-6` | smallest current peak in A that counts as oscillation |
| `-cycles` | `10` | whole cycles analysed |
| `-suffix` | empty | text appended to every figure name, to tell the runs of one bench apart |
| `-ring` | `{v(xdut.a0) v(xdut.b0)}` | the two ring nodes whose difference gives `ring_thd_dbc` |
| `-a-nodes` | `{v(xdut.a0) v(xdut.a1) v(xdut.a2)}` | a-node columns for `a_dc_err_mv` |
| `-vmid` | `v(xdut.vmid)` | mid-supply reference for `a_dc_err_mv` and `pin_dc_err_mv` |
| `-clk` | `v(clk_osc)` | clock column for `clk_err_pct` |
| `-clk-level` | half of `-en-high` | clock threshold in V, 0.5 for a clock written as a fraction of the supply |

An empty `-pins`, `-ring`, `-a-nodes`, `-vmid` or `-clk` leaves out the figures that need it, and an empty `-vmid` leaves out both DC errors. A named column that the file lacks fails the measurement, so a bench whose file holds only the sensor currents must empty these options:

```
tclsh meas/osc.tcl range_code0.dat -pins "" -ring "" -a-nodes "" -vmid "" -clk "" -suffix _code0
```

## Clock frequency

```
tclsh meas/freq.tcl clk.txt -column "v(clk_osc)" -name f_code0_mhz -level 0.9
```

The frequency is taken from the rising crossings of `-level` over the last `-cycles` periods (10 by default) and printed in MHz under the name given by `-name`. At least `-cycles` + 2 edges must be present.

## Amplitude loop steps

```
tclsh meas/agc.tcl agc.txt -steps "2e-6 4e-6" -stage 1
```

The agc testbench steps the reference of one stage by +10 % at the first time of `-steps` and back at the second. The script takes the peak of every whole cycle of each sensor current, between rising crossings about the mean of its last 10 cycles. A cycle that straddles a step is not used. The final value after a step is the mean of the last 10 cycle peaks before the next step or the end of the record, and the value before the first step is the mean of the last 10 cycle peaks before it.

| Figure | Unit | Definition |
|--------|------|------------|
| `agc_overshoot_pct` | % | largest excursion of a cycle peak of the stepped current beyond its new final value, in the direction of the change, over the change from the previous final value, worst of both steps (0 if there is none) |
| `agc_settle_us` | us | time from a step until every later cycle peak stays within 1 % of that current's final value, worst of both steps and the three currents |

| Option | Default | Meaning |
|--------|---------|---------|
| `-steps` | required | times in s of the step and of the step back |
| `-stage` | `0` | index in `-currents` of the current whose reference is stepped |
| `-currents` | `{i(vsense0) i(vsense1) i(vsense2)}` | sensor current columns |
| `-min-peak` | `1e-6` | smallest current peak in A that counts as oscillation |
| `-min-change-pct` | `2` | least change in % of the stepped current at each step |

The measurement fails when fewer than 10 whole cycles precede the first step or fewer than 20 follow a step, when a current stops (a cycle longer than 1.5 times the median period, or no cycle in the last 1.5 periods of the record), when the last cycle before the next step is still outside the 1 % band, and when the stepped current changes by less than `-min-change-pct` at a step, which usually means that `-stage` names the wrong current.

## Servo loop margins

```
tclsh meas/servo.tcl servo.txt -loops "a0 t_a0 rep0 t_rep0"
```

The servo testbench breaks each loop and writes its loop gain T as a complex vector from an AC analysis. With `wr_singlescale` and `wr_vecnames`, `wrdata` writes the frequency once and each complex vector as two adjacent columns of the same name, the real part first and then the imaginary part:

```
let t_a0 = -v(sense_a0)/v(drive_a0)
set wr_singlescale
set wr_vecnames
wrdata servo.txt t_a0 t_rep0
```

`-loops` (required) pairs a loop name with its column. For each loop, the script prints:

| Figure | Unit | Definition |
|--------|------|------------|
| `NAME_ugf_khz` | kHz | first frequency at which \|T\| falls through 1, interpolated linearly between log f and log \|T\| |
| `NAME_pm_deg` | degree | 180 plus the phase of T at that frequency, the phase being unwrapped from the lowest frequency and interpolated in log f |

Because the phase is unwrapped, a loop that passes -180 degrees before its crossing reads a negative margin, not one near 360 degrees. A loop whose |T| never falls through 1 fails the measurement, and so does a column that holds a real vector.

## Failures

A script that cannot measure prints a message on stderr, prints no figures and exits with status 1 (status 2 for a wrong command line). This happens for a missing or empty file, a row whose field count differs from the header, a field that is not a number, fewer than two rows, a missing column, a column name that repeats other than as the two halves of a complex vector, or a current that does not oscillate. A current is taken as not oscillating when it has fewer than 12 rising crossings or when its peak is below `-min-peak`.

## Procedures

The scripts share `taphase_meas.tcl`, which you can source to use the `meas` namespace directly. The main entry points are `meas::read_wrdata`, `meas::column`, `meas::complex_column`, `meas::analyze_currents`, `meas::column_stats`, `meas::frequency`, `meas::window_frequency`, `meas::analyze_steps` and `meas::loop_margin`.

## Tests

```
tclsh tests/all.tcl
```

The test inputs are in `tests/cases`, where their expected values are listed.
