# Bench time step: 0.5 ns

The whole signoff run of taphase took 56 minutes at commit f209647 against the 30-minute aim, most
of it in the osc bench over the 30 samples. Its transient ran with a 0.2 ns step, which ngspice
also takes as the largest step, so every 4 us run had about 20,000 points, 250 a 20 MHz cycle.

The same osc deck at tt (the working tree of the pin servos, schematic cells with the extracted
stage) was run once with 0.2 ns and once with 0.5 ns in a scratch folder:

| Figure | 0.2 ns | 0.5 ns |
|---|---|---|
| run time (s) | 227 | 131 |
| thd_dbc | -43.894 | -43.917 |
| sensor_peak_ua | 19.3319 | 19.3314 |
| f_osc_mhz | 22.6638 | 22.6564 |
| phase_err_deg | 0.0050 | 0.0049 |
| pin_dc_err_mv | 7.98 | 7.96 |
| clk_err_pct | 0.002 | 0.016 |

The osc, agc and range benches now step at 0.5 ns, 100 points a cycle. The comparator's edge is
resolved less finely, which moves clk_err_pct by about 0.015% against its 0.5% row.

The cal bench stays at 0.2 ns. Its code step is the difference of two frequency readings over
eight comparator cycles, and at 0.5 ns the whole signoff run of commit 464b493 read 1.053% at
ff_hot, past the 1% row, where a 0.2 ns run of the same commit reads 0.962% at the same code (21).
With 0.5 ns steps that run took 30.5 minutes.
