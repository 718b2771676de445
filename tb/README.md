# Calibration logic

taphase_cal (`rtl/taphase_cal.sv`) trims the ring to 20 MHz at power-up. After reset the code is 64
and en is low. When start is seen high, en rises and kicks the ring, and a successive-approximation
search runs from the MSB. For each bit the logic sets the bit, waits four clk_ref cycles and then
counts clk_osc rising edges over exactly 16 clk_ref cycles (16 us). The bit is kept if the count is at
most 320 (20 MHz over 16 us). After bit 0 it counts at the code and at the code + 1 and keeps the one
whose count is nearer to 320, so a tie keeps the code. Then done rises and stays until the next reset.
Each window therefore takes 21 clk_ref cycles, and the nine windows of a search take about 190 us.

The edges are counted by a free-running 11-bit Gray counter in the clk_osc domain. Its value crosses
into clk_ref through two flops and is sampled at the start and the end of each window, and the count
is the difference. The two flops delay the start sample by two cycles, so the window begins two
cycles after a change of code or en, which leaves the ring two cycles to start. A count of zero means
that the ring has stopped. The logic then pulls en low for two clk_ref cycles, raises it again, waits
the four cycles and repeats the same window. A second zero count in a row raises err. en is left
high and done stays low.

rst_n is asserted asynchronously and released through a two-flop synchroniser in each clock domain.
The only paths between the domains are the Gray count into its first clk_ref flop and rst_n into the
reset synchronisers, so the flow can treat clk_ref and clk_osc as asynchronous clocks.

| port | direction | description |
|---|---|---|
| clk_ref | in | 1 MHz reference clock |
| rst_n | in | reset, active low |
| start | in | starts the search, synchronised into clk_ref |
| clk_osc | in | the comparator's square wave, up to 40 MHz, unrelated to clk_ref |
| code[6:0] | out | bias code of the DAC, 64 after reset |
| en | out | ring enable, its rising edge kicks the ring |
| done | out | the search has ended and code holds the result |
| err | out | the ring gave no edges twice in a row |

The RTL is clean under `verilator --lint-only -Wall` with no waivers and is read by yosys with
`read_slang`.

## Running the benches

| command | what it does |
|---|---|
| `make logic` | runs the self-checking bench and the reset test, and fails unless both figures are 0 |
| `tclsh tb/logic_bench.tcl` | the same runs; prints `failures = N` and `reset_unknown = N` and exits non-zero only when a compile or run fails or a figure line is missing |
| `tclsh tb/logic_bench.tcl -bench` | the self-checking bench alone |
| `tclsh tb/logic_bench.tcl -reset` | the reset test alone |
| `make cosim` | builds the d_cosim library into `build/cosim/taphase_cal_cosim.so` |
| `tclsh tb/cosim_smoke.tcl` | builds the library and runs the smoke deck `tb/cosim_smoke.sp` in ngspice |

You run every command from the project root. The logic benches write their images and logs to
`build/logic/`, and the cosim script writes to `build/cosim/`. Both benches run in Icarus
(`iverilog -g2012`), because the reset test needs four-state values and the bench then sees the same
X semantics. Nothing in the benches is random.

## Self-checking bench

`tb/taphase_cal_tb.sv` drives the logic with a behavioural ring whose frequency follows the DAC's law,
f(code) = f64 (74 + code)/138, where f64 is the part's frequency at code 64. The ring starts a set
delay after en rises, stops while en is low and follows the code at once. The bench computes from the
law which codes the search may end at. A window counts either the floor or the ceiling of
f x 16 us, so two neighbouring codes are both accepted only where those counts can tie. Every check
prints a PASS or FAIL line, and the last line is `failures = N`.

| case | parts | what is checked |
|---|---|---|
| parts over the code range | f64 of 16, 17, 18, 19, 20, 21, 22, 24, 25, 27, 28 and 29 MHz | the code nearest to 20 MHz, done high, err low, en high, the first decision on bit 6, at least 20 clk_ref cycles a trial code |
| late start | 21 MHz, ring starting 0.9 us after en | bit 6 dropped, so the first window does not open before the ring runs (finding 11 of the design review) |
| late start inside the allowance | 20.25 MHz, ring starting 1.4 us after en | bit 6 dropped, which fails if the window opens a cycle early |
| code above the search result | 25.875 MHz, codes 32 and 33 count 318 and 321 | code 33 |
| tie | codes 64 and 65 count 319 and 321 | code 64 |
| dead ring | ring never starts | err rises and holds, done stays low, one kick of exactly two clk_ref cycles |
| stop and restart | 18 MHz, ring stops after the second window | one kick, then the right code |
| two stops | 24 MHz, ring stops three windows after each kick | two kicks, then the right code |
| reset in mid-search | 27 MHz, rst_n low after three code changes | reset values at once, then the right code after a new start |
| done holds | start raised again after done | code and done do not change |
| unrelated phases | 10 sqrt(5) MHz and 7 pi MHz, each with eight start-up delays from 0.3 to 0.98 us | the right code at every clk_osc phase |

The run of the committed files printed 223 PASS lines and `failures = 0`. Both benches together
take about 1 s.

## Reset test

`tb/taphase_cal_reset_tb.sv` starts with every input unknown and pulls rst_n low while the clocks and
start are still unknown. It then starts both clocks, releases reset with start low, and runs a whole
search in which clk_osc is stopped for the first window, so the kick path also runs. At each of these
steps it samples code, en, done and err, and `reset_unknown = N` counts the outputs that had an
unknown or floating bit at any sample. The committed logic gives `reset_unknown = 0`. On scratch copies
without the reset of done, or of the clk_osc counter, it printed `reset_unknown = 1`.

Note that Icarus takes the else branch of an `if` on an unknown condition. A register that only steers
the state machine, such as the stall flag, can therefore lack its reset without an unknown output.

## d_cosim wrapper

ngspice builds the logic into a shared library with Verilator (`ngspice vlnggen`), which reorders
named ports. `model/taphase_cal_cosim.sv` therefore wraps taphase_cal with one input vector and one
output vector. d_cosim maps the first node of each instance list to the vector's most significant bit,
so the nodes are listed in the order below.

| vector | bits, first node first |
|---|---|
| digital_in[3:0] | clk_ref, rst_n, start, clk_osc |
| digital_out[9:0] | code[6], code[5], code[4], code[3], code[2], code[1], code[0], en, done, err |

vlnggen names the library after a `.v` source only, and with `.sv` sources it writes `.so`.
`tb/cosim_smoke.tcl` runs it in an empty `build/cosim/`, with `--top-module taphase_cal_cosim` and both
sources, and renames the result to `taphase_cal_cosim.so`.

The hookup of `tb/cosim_smoke.sp` is below. Every XSPICE delay is set, because the bridges and
d_cosim default to 1 ns. The library path is relative to the folder that ngspice runs in.

```
abridge_in [clk_ref_v rst_n_v start_v] [clk_ref rst_n start] bridge_in
.model bridge_in adc_bridge(in_low=0.6 in_high=1.2 rise_delay=100p fall_delay=100p)
acal [clk_ref rst_n start clk_osc] [code6 code5 code4 code3 code2 code1 code0 en done err] cal
.model cal d_cosim(simulation="./build/cosim/taphase_cal_cosim.so" delay=100p)
abridge_out [code6 code5 code4 code3 code2 code1 code0 en done err]
+ [code6_v code5_v code4_v code3_v code2_v code1_v code0_v en_v done_v err_v] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1n t_fall=1n)
```

In the smoke deck, clk_ref, rst_n and start are pulse and PWL sources. The ring is a d_osc whose
control voltage is 74 + code, summed by a B-source from the bridged code bits, for an 18 MHz part,
gated by en through a d_and. The run of the committed files gave done at 198.0 us and code 79, the
code nearest to 20 MHz by the law. The build takes about 5 s and the transient under 1 s.

## Logic fault

`tests/faults/cal_keep_over_320.patch` inverts the comparison that clears the trial bit, so the search
keeps every bit whose window counts more than 320. Applied with `git apply` to a copy of the project,
it made the bench print `failures = 73`, and `reset_unknown` stayed 0.
