# taphase measurements

The measurement scripts read ngspice transient output and print the taphase figures as `name = number` lines, one figure a line. They need only `tclsh` 8.6. Write the waveforms in the testbench with:

```
set wr_singlescale
set wr_vecnames
wrdata osc.txt i(vsense0) i(vsense1) i(vsense2) v(en) v(iout_p0) v(iout_p1) v(iout_p2)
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

A peak is half the peak-to-peak value. Cycles are found from the rising crossings of each current about its own mean. Phase and harmonics come from a DFT over whole cycles on a 0.25 ns grid, so no window function is applied. The lags are wrapped to 0 to 360 degrees, and a reversed phase order therefore reads as lags of 240 and an error of 120.

| Option | Default | Meaning |
|--------|---------|---------|
| `-currents` | `{i(vsense0) i(vsense1) i(vsense2)}` | sensor current columns in phase order |
| `-en` | `v(en)` | enable column, or the enable time in s |
| `-en-high` | `1.8` | enable high level in V |
| `-pins` | `{v(iout_p0) v(iout_p1) v(iout_p2)}` | pin voltage columns, may be empty |
| `-min-peak` | `1e-6` | smallest current peak in A that counts as oscillation |
| `-cycles` | `10` | whole cycles analysed |
| `-suffix` | empty | text appended to every figure name, to tell the runs of one bench apart |

## Clock frequency

```
tclsh meas/freq.tcl clk.txt -column v(clk_osc) -name f_code0_mhz -level 0.9
```

The frequency is taken from the rising crossings of `-level` over the last `-cycles` periods (10 by default) and printed in MHz under the name given by `-name`. At least `-cycles` + 2 edges must be present.

## Failures

A script that cannot measure prints a message on stderr, prints no figures and exits with status 1 (status 2 for a wrong command line). This happens for a missing or empty file, a row whose field count differs from the header, a field that is not a number, fewer than two rows, or a current that does not oscillate. A current is taken as not oscillating when it has fewer than 12 rising crossings or when its peak is below `-min-peak`.

## Procedures

The scripts share `taphase_meas.tcl`, which you can source to use the `meas` namespace directly. The main entry points are `meas::read_wrdata`, `meas::analyze_currents`, `meas::column_stats` and `meas::frequency`.

## Tests

```
tclsh tests/all.tcl
```

The test inputs are in `tests/cases`, where their expected values are listed.
