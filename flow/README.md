# Calibration logic flow

The calibration logic `taphase_cal` (`rtl/taphase_cal.sv`) is synthesised, placed and routed by the
stock OpenROAD-flow-scripts (ORFS) of the machine image on the sky130hd platform. Yosys reads the
SystemVerilog through its built-in `read_slang`. The flow repairs timing at a slow and a fast corner
together, and the routed block is then timed at each corner alone with its extracted parasitics.

## Running it

Run `make flow` from the project root, or `tclsh flow/flow.tcl`. You need `FLOW_HOME` and `PDK_ROOT`
set, as on the machine image. The script empties `build/flow/`, runs the ORFS stages there on two
cores and writes nothing under `$FLOW_HOME`. It prints each stage as it runs and ends with three
figures:

| figure | meaning |
|---|---|
| setup_slack_ns | worst setup and recovery slack over the slow and fast corners |
| hold_slack_ns | worst hold and removal slack over the same corners |
| violations | the detailed router's violations after its last pass, plus the antenna pins that `check_antennas` reports after routing |

The slacks come from one openroad session for each corner, which reads that corner's Liberty, the
final database, `flow/orfs/constraint.sdc` with propagated clocks and the final SPEF. The script
exits with 1 when a stage fails or a figure can't be read. The ORFS output goes to
`build/flow/flow.log`, and the timing sessions to `build/flow/sta_slow.log` and `sta_fast.log`.

## Constraints

| clock | port | period | uncertainty |
|---|---|---|---|
| clk_ref | clk_ref | 1000 ns | 0.1 ns |
| clk_osc | clk_osc | 25 ns | 0.1 ns |

The two clocks are asynchronous groups, so the synchronisers between them are not timed. Cell and
net delays are derated by 5%, early by 0.95 and late by 1.05. Every input, the clocks included, is
driven by a sky130_fd_sc_hd__buf_2. The inputs `rst_n` and `start` arrive 0 to 200 ns after clk_ref,
and the outputs `code`, `en`, `done` and `err` carry 10 fF and must be valid 200 ns before it.

## Settings

| setting | value |
|---|---|
| slow corner | sky130_fd_sc_hd__ss_n40C_1v60 |
| fast corner | sky130_fd_sc_hd__ff_n40C_1v95 |
| die | 150 um by 150 um, core from 10 um to 140 um |
| placement density | 0.5 |
| hold repair margin | 0.1 ns |

The cold ss library is the slower of the two 1.60 V ss libraries on this logic. On the routed
block of the run below, setup slack is 18.93 ns with ss_n40C_1v60 and 19.35 ns with ss_100C_1v60.
The fast library is the kit's ff library at the highest voltage and the lowest temperature. A 100 um
die put the cells at 84% of the core and made the route stage take 112 s, and the 150 um die
holds them at 41%.

## Results

A clean clone of the branch at commit 677f831, with `rtl/taphase_cal.sv` of commit 529716f and an
empty HOME, gave these figures with `time make flow`:

| figure | slow | fast | worst |
|---|---|---|---|
| setup slack | 18.93 ns | 23.22 ns | 18.93 ns |
| hold slack | 0.317 ns | 0.099 ns | 0.099 ns |
| routing and antenna violations | | | 0 |

The run took 112 s of wall time and 162 s of CPU time. The route stage takes 76 s of that.
