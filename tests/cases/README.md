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
