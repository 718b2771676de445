# Measurement test cases

The files in this folder are written by `make_cases.tcl` and are read by `tests/meas.test`. They are ngspice `wrdata` files as written with `wr_singlescale` and `wr_vecnames`, so they hold a header line of column names and no comments. To regenerate them, run the generator from any directory:

```
tclsh tests/cases/make_cases.tcl
```

The generator uses a fixed pseudo-random sequence for variable time steps, so every run writes the same files.

## Three-phase cases

Every osc case has the columns `time i(vsense0) i(vsense1) i(vsense2) v(en) v(iout_p0) v(iout_p1) v(iout_p2)`. The currents are 20 MHz sines, and current k is delayed by the lag given for it. The enable ramps from 0 to 1.8 V over 1 ns centered on 100 ns. The pin voltages are sines of 50 mV peak on 0.8, 0.9 and 1.0 V.

| File | Time step | Currents | Expected result |
|------|-----------|----------|-----------------|
| `osc_ideal.txt` | 1 ns | 20 uA, lags 0/120/240 | lags of 120, peak 20 uA |
| `osc_skew.txt` | 0.4 to 1.6 ns | 20 uA, lags 0/121.5/238 | lags 121.5, 116.5, 122, error 3.5 degrees (123.5 in reverse order) |
| `osc_unequal.txt` | 1 ns | 19, 20 and 21.5 uA on 5 uA DC | amp_err_pct 6.61, mean peak 20.167 uA |
| `osc_hd3.txt` | 0.5 ns | 20 uA with a 5 % third harmonic | THD -26.02 dBc, peak 19 uA |
| `osc_startup.txt` | 0.5 to 1.5 ns | envelope 1 - exp(-(t - 100 ns) / 0.3 us) | start-up 0.691 us |
| `osc_short.txt` | 1 ns | as `osc_ideal.txt`, 0.8 us long | passes |

## Ring, DC and clock case

`osc_loops.txt` is `osc_ideal.txt` cut to 1 us and extended by the columns that the ring, DC, clock and loop control figures read. The time step is 1 ns.

| Column | Waveform |
|--------|----------|
| `v(xdut.a0)`, `v(xdut.b0)` | their difference is 5 mV + 80 mV sin(x) + 2 mV sin(2x) + 3 mV sin(3x) |
| `v(xdut.a0)`, `v(xdut.a1)`, `v(xdut.a2)` | 5, 3 and -7 mV from vmid on average |
| `v(xdut.vmid)` | 0.9 V with 1 mV at 2 f |
| `v(clk_osc)` | 0 to 1.8 V clock at 20 MHz |
| `v(clk_fast)` | the same clock at 20.1 MHz |
| `v(clk_stuck)` | 0 V throughout |
| `v(clk_stop)` | the 20 MHz clock up to 0.7 us, then 0 V |
| `v(xdut.vagc0)`, `v(xdut.vagc2)` | 0.6 V, and 0.75 V with 10 mV at 2 f (there is no `v(xdut.vagc1)`) |

The expected figures are ring_thd_dbc -26.92 dBc, a_dc_err_mv 7, pin_dc_err_mv 100 (the pins sit at 0.8, 0.9 and 1.0 V), clk_err_pct 0 (0.5 with `v(clk_fast)`), vagc0_v 0.6 and vagc2_v 0.75. The linear interpolation between 1 ns samples lowers the harmonics slightly, so ring_thd_dbc reads about 0.07 dB low. `v(clk_stuck)` and `v(clk_stop)` must fail the measurement.

## Amplitude loop cases

Every agc case holds 20 uA currents at 20 MHz and 0, 120 and 240 degrees for 4.8 us, with reference steps at 0.8 us and 2.8 us. An amplitude that steps rises by 10 % at the first step and returns at the second, with the shape given.

| File | Time step | Currents | Expected result |
|------|-----------|----------|-----------------|
| `agc_approach.txt` | 1 ns | i(vsense0) steps with a time constant of 0.2 us, i(vsense1) jumps by 8 % at each step (up, then down) and returns with 0.25 us, i(vsense2) is held | overshoot 0, settling 0.520 us from i(vsense1) (0.25 us ln 8), i(vsense0) settling 0.441 us and 0.461 us |
| `agc_overshoot.txt` | 0.5 to 1.5 ns | i(vsense2) ramps over 0.1 us to 25 % beyond its step, holds there for 0.2 us and returns to the step with 0.15 us, the others are held | overshoot 25 %, settling 0.437 us (0.3 us + 0.15 us ln 2.5) with -stage 2 |
| `agc_faults.txt` | 2 ns | i(vsense0) steps as in `agc_approach.txt`, i(vsense1) and i(vsense2) are held, i(dropout) is zero from 2.0 to 2.3 us and i(stopped) from 4.0 us | i(dropout) and i(stopped) each fail the measurement |

## Loop gain cases

`servo_loops.txt` holds loop gains from 1 kHz to 100 MHz, 50 points a decade, as `wrdata` writes complex vectors (two adjacent columns of one name, the real part first).

| Column | Loop gain | Expected result |
|--------|-----------|-----------------|
| `t_node` | (400 kHz / jf) / (1 + jf / 1 MHz) | crossing at 374.583 kHz, where f^2 = (1 MHz)^2 (sqrt(1 + 4 * 0.4^2) - 1) / 2, margin 90 - atan(f / 1 MHz) = 69.465 degrees |
| `t_replica` | (487.5 kHz / jf) / (1 + jf / 100 kHz)^2 | crossing at 150 kHz, margin 90 - 2 atan(1.5) = -22.620 degrees |
| `t_weak` | 0.5 / (1 + jf / 100 kHz) | never crosses, fails |
| `mag_node` | \|t_node\| as a real column | fails as a loop gain |

`servo_multiscale.txt` holds the first rows of `t_node` and `t_weak` with the frequency written before each, as `wrdata` does without `wr_singlescale`. It must fail.

## Failing cases

Each of these must make the measurement fail with no figures printed.

| File | Fault |
|------|-------|
| `osc_dead.txt` | currents at 1 uA DC with 1 nA of noise |
| `osc_stall.txt` | oscillation stops after 0.5 us |
| `osc_garbled.txt` | copy of `osc_short.txt` with a damaged field on line 402 |
| `osc_mismatch.txt` | copy of `osc_short.txt` with a field missing on line 302 |
| `osc_one_row.txt` | header and a single row |
| `empty.txt` | no content |

## Clock case

`clk_17p3.txt` holds `time v(clk_osc)`, a square-ish 0 to 1.8 V clock at 17.3 MHz with steps of 0.2 to 0.8 ns. It has 25 rising edges across 0.9 V.

## Datasheet cases

The folders in `datasheet/` are written by hand and are read by `tests/datasheet.test`, which runs
`flow/datasheet.tcl -tables-only` on each of them with a fresh copy of `datasheet/doc.md`. Each folder
stands for the spec folder of a signoff run, with a `table.md` and a `values.csv` (CRLF line ends, as
signoff writes them).

| Folder | Content | Expected result |
|--------|---------|-----------------|
| `good` | start-up and THD at the five corners with tt neither the least nor the greatest, phase over three mismatch samples, the window count not measured, the logic bench at 0 | start-up 0.1039, 0.1502 and 0.257 us; THD -43.76, -41.96 and -37.15 dBc; phase 0.4205 to 13.72 degrees with no typical value; the window count not measured with a reason; power not in this run |
| `garbled` | `good` with a damaged value on line 12 of `values.csv` | fails, naming the line |
| `short` | `good` with the Where cell of the THD row left out | fails, naming line 5 |
| `disagree` | `good` with the start-up row's Least changed in `table.md` | fails, naming the row |
| `missing` | `table.md` of `good` alone | fails, and the document is not changed |

`doc_no_logic.md` is `doc.md` without the logic block, and it must fail with the `good` folder.
