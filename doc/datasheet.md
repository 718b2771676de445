# taphase datasheet

taphase is a three-phase 20 MHz sine excitation macro for a capacitive angle-sensor chip on SKY130
(sky130A). It drives three sensor electrodes with sine currents of 20 uA peak at 27 C, spaced 120
degrees apart, and gives you a clock at the same frequency. The sensor peak follows the reference
current iref, so with the PTAT reference below it is about 16.9 uA at -20 C and 23.9 uA at 85 C.

The oscillator is a ring of three current-mode lossy integrators. Each stage is one multiple-output
OTA with two grounded MIM capacitors, and its transconductance, and so the frequency, is set by a 7-bit
bias DAC from iref. An amplitude loop in each stage holds its sensor current against a copy of iref,
and slow DC servos hold the ring nodes and the sensor pins near mid-supply. A zero-crossing comparator
squares one stage's sensor replica into clk_osc.

The calibration logic taphase_cal trims the code at power-up. It counts clk_osc edges over 16 cycles
of a 1 MHz reference clock and runs a successive-approximation search for the code nearest to 20 MHz.
The analog block and the logic are delivered as two blocks, and you connect them at the top level.

## Block diagram

```
 taphase (analog)        vdda, vssa
           +--------------------------------------------------------------+
 iref ---->| [dac] --nbias--> ring tails (follow the code)                |
 code6..0 >|       --sbias--> sensor tails, amplitude references          |
 en ------>| clamps and tails                                             |
           | +-> [stage 0] --> [stage 1] --> [stage 2] --+                |
           | +-------------------------------------------+                |
           | each stage: sensor pair -------------------------------------|--> iout_p0..2, iout_n0..2
           |             replica --> [agc] --> aux, lowers the stage gain |
           |             [servos] on the a node, the balance and the pin  |
           | stage 0 replica --> [comp] ----------------------------------|--> clk_osc
           +--------------------------------------------------------------+
                 ^ code[6:0], en                                    | clk_osc
 taphase_cal (logic)                                                v
           +--------------------------------------------------------------+
 clk_ref ->| Gray counter of clk_osc, SAR over the code                   |--> done
 rst_n --->|                                                              |--> err
 start --->|                                                              |
           +--------------------------------------------------------------+
```

## Pins

The analog block taphase has these pins.

| Pin | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog supply and ground |
| iref | in | reference current into the pin, PTAT (see operating conditions) |
| en | in | enable, CMOS at vdda levels. Low holds the ring clamped with its tails off, and the rising edge kicks the ring. |
| code6 .. code0 | in | bias code, CMOS at vdda levels. The ring tail current is I(nbias) = iref (74 + code)/112. |
| iout_p0, iout_p1, iout_p2 | out | sensor currents at 0, 120 and 240 degrees, to the electrodes |
| iout_n0, iout_n1, iout_n2 | out | their complements, to be returned to the receiver's 0.9 V virtual ground |
| clk_osc | out | CMOS square wave at the ring frequency, lagging iout_p0 by about 108 degrees at tt |

The calibration logic taphase_cal has these pins.

| Pin | Direction | Description |
|---|---|---|
| clk_ref | in | 1 MHz reference clock |
| rst_n | in | reset, active low, asserted asynchronously |
| start | in | starts the calibration, synchronised into clk_ref |
| clk_osc | in | from clk_osc of taphase |
| code[6:0] | out | to code6 .. code0 of taphase, 64 after reset |
| en | out | to en of taphase, low after reset |
| done | out | the search has ended and code holds the result |
| err | out | the ring gave no clk_osc edge in two windows in a row |

Note that en and code must swing to vdda. The testbenches drive them from sky130_fd_sc_hd__buf_2 cells
supplied from vdda, and clk_osc drives one sky130_fd_sc_hd__dfxtp_1 on the same supply.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdda | 1.7 | 1.8 | 1.9 | V |
| Temperature | -20 | 27 | 85 | C |
| Reference current iref | 8.43 | 10 | 11.93 | uA |
| clk_ref frequency | | 1 | | MHz |
| Delay from vdda within its range to the rising edge of en | 6 | | | us |

The reference current must be proportional to absolute temperature, I = 10 uA x T/300.15 K, so it is
10 uA at 27 C and runs from 8.43 uA at -20 C to 11.93 uA at 85 C. In weak inversion gm/I goes as
1/T, so a PTAT reference reduces the drift of the frequency with temperature, but it does not remove
it. A calibrated code holds the frequency within +-1% only near the temperature and supply at which the
calibration ran, so run the calibration again (rst_n, then start) after either changes. The
testbenches feed iref from a source with 20 MOhm of output resistance through 1 kOhm.

After power-up vmid charges the ring capacitors, the amplitude loops' filters and the servo presets
through its divider, and the pin and balance servos follow their nodes through 3 MOhm, so the macro
needs several microseconds to settle before en rises. In the record "taphase start-up after power-up"
(`runs/powerup.md`, commit 78c3066, code 64, schematic cells with the ring stages extracted), the
supply ramps from 0 V in 1 us. With en raised 2 us after the ramp, vmid still rose by 71 to 112 mV
after en at tt and the slow corners, and start-up missed the 2 us limit at tt, ss_cold and ss_hot. With
en raised 6 us after the ramp, vmid moved by at most 7 mV and start-up was at most 1.45 us at every
corner. At 4 us every corner still met the limit, but ss_cold reached 1.71 us, which leaves little
margin for the layout and the mismatch that the record does not cover. The start-up figures of the
characteristics table are taken from a settled supply, where they are at most 0.26 us.

Each electrode is modelled as 10 kOhm in series with 1 pF, returned to a 0.9 V virtual ground, and
iout_n0 to iout_n2 go straight to 0.9 V. Every figure below is taken with these loads.

The calibration target is 320 clk_osc edges in 16 clk_ref cycles, so the calibrated frequency scales
with the clk_ref frequency. An error of 1% in clk_ref moves the ring by 1%.

## Electrical characteristics

The table below gives each figure as the least and the greatest value over the corners (and over the
mismatch samples where the row has them), and the typical value at tt. The corners are tt (1.8 V,
27 C), ss_cold (1.7 V, -20 C), ss_hot (1.7 V, 85 C), ff_cold (1.9 V, -20 C) and ff_hot (1.9 V,
85 C). The slow corners take high sheet resistance and MIM density, and the fast corners low. The
mismatch samples are 30 fixed-seed samples at tt. Status is the sign-off verdict of the row against
the specification's limit. A status that ends in "on the schematic" means that the bench still holds
schematic cells, so the row cannot be signed off yet.

Source names the netlists of the run. A figure marked schematic comes from testbenches in which the
three ring stages are extracted from their Magic layout (capacitance only) and every other cell is a
schematic netlist with estimated wire loads, because no other cell is drawn yet. Extracted layout
would mean that every cell of the bench is drawn, and model means the Verilog-A model.

<!-- generated begin: characteristics -->
Written by flow/datasheet.tcl from `signoff run signoff/taphase.toml` in the clean-clone run of `.ci/run` at commit 7db6559, 2026-12-25 15:31 UTC.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Sensor peak current, mean of the three | code 64, tt |  | 19.11 |  | uA | at least 18, at most 22 | met on the schematic | schematic |
| Sensor peak current, mean of the three | code 64, every corner | 15.64 | 19.11 | 23.36 | uA | at least 15, at most 25 | met on the schematic | schematic |
| Sensor peak current, mean of the three | code 0, every corner | 15.94 | 19.06 | 23.43 | uA | at least 15, at most 25 | met on the schematic | schematic |
| Sensor peak current, mean of the three | code 127, every corner | 15.08 | 18.85 | 23.58 | uA | at least 15, at most 25 | met on the schematic | schematic |
| Sensor peak current, worst from the mean of the three | code 64, mismatch, 30 samples at tt | 1.827 |  | 15.9 | % | at most 5 | missed on the schematic | schematic |
| Phase spacing error from 120 degrees | code 64, every corner | 0.002676 | 0.003609 | 0.007853 | deg | at most 2 | met on the schematic | schematic |
| Phase spacing error from 120 degrees | code 64, mismatch, 30 samples at tt | 0.4205 |  | 13.72 | deg | at most 2 | missed on the schematic | schematic |
| THD of the sensor currents, worst of the three | code 64, every corner | -43.81 | -42.05 | -37.1 | dBc | at most -26 | met on the schematic | schematic |
| Start-up, en to 90% of final peak | code 64, settled supply, every corner | 0.09683 | 0.09683 | 0.2569 | us | at most 2 | met on the schematic | schematic |
| Ring frequency | code 0, every corner | 10.62 | 13.35 | 16.12 | MHz | at most 17 | met on the schematic | schematic |
| Ring frequency | code 127, every corner | 25.12 | 31.11 | 37.07 | MHz | at least 23 | met on the schematic | schematic |
| Frequency step between adjacent codes | near 20 MHz, every corner | 0.6082 | 0.7186 | 0.8976 | % | at most 1 | met on the schematic | schematic |
| Frequency error from 20 MHz after calibration | calibrated code, every corner | 0.07403 | 0.1364 | 0.2791 | % | at most 1 | met on the schematic | model |
| Frequency error from 20 MHz, transistors | calibrated code, every corner | 0.1024 | 1.184 | 2.094 | % | at most 4 | met on the schematic | schematic |
| Model against transistors, frequency | calibrated code, every corner | 0.2101 | 1.035 | 1.777 | % | at most 3 | met on the schematic | model against schematic |
| clk_osc edges counted in one window | near 20 MHz, every corner | 320 | 321 | 321 | counts | at least 256 | met on the schematic | model |
| Analog supply power | calibrated code, tt |  | 1.295 |  | mW | at most 3 | met on the schematic | schematic |
| Sensor pin DC from vmid, worst of the three | code 64, every corner | 3.962 | 5.492 | 11.47 | mV | at most 60 | met on the schematic | schematic |
| Sensor pin DC from vmid, worst of the three | code 64, mismatch, 30 samples at tt | 4.043 |  | 82.04 | mV | at most 60 | missed on the schematic | schematic |
| clk_osc frequency from the sensor frequency | code 64, mismatch, 30 samples at tt | 0.000418 |  | 0.1535 | % | at most 0.5 | met on the schematic | schematic |
<!-- generated end: characteristics -->

The frequency errors are taken at the calibrated code. The other figures are taken at code 64, because
the sensor currents do not follow the code, as the rows at codes 0 and 127 show. Start-up is taken from
a settled supply (see operating conditions), as the time from en's 50% point until the peak of every
cycle of each sensor current stays at 90% of its final peak or more. Peak is half the peak-to-peak over
the last 10 whole cycles, phase is taken from each current's fundamental, and THD from harmonics 2 to
9.

The calibration logic is checked on its own, in Icarus and through the OpenROAD flow on
sky130_fd_sc_hd.

<!-- generated begin: logic -->
Written by flow/datasheet.tcl from `signoff run signoff/taphase.toml` in the clean-clone run of `.ci/run` at commit 7db6559, 2026-12-25 15:31 UTC.

| Figure | Conditions | Value | Unit | Limit | Status | Source |
|---|---|---|---|---|---|---|
| Failed checks of the self-checking bench |  | 0 | failures | at most 0 | met | RTL in Icarus |
| Outputs unknown after reset |  | 0 | outputs | at most 0 | met | RTL in Icarus |
| Worst setup slack | ss and ff libraries, 5% derate | 18.93 | ns | at least 0 | met | routed block |
| Worst hold slack | ss and ff libraries, 5% derate | 0.0988 | ns | at least 0 | met | routed block |
| Routing and antenna violations |  | 0 | violations | at most 0 | met | routed block |
<!-- generated end: logic -->

## Calibration

After reset the code is 64 and en is low, so the ring is clamped and draws no tail current. Do not
assert start until vdda has been within its range for the delay of the operating conditions (6 us),
because en raised sooner can miss the start-up time. When start is seen high, taphase_cal raises en,
which kicks the ring, and searches the code from the MSB. For each bit it sets the bit, waits 4 clk_ref
cycles for the ring to settle and then counts clk_osc rising edges over 16 clk_ref cycles. The bit is
kept if the count is 320 or less (20 MHz over 16 us). After bit 0 it counts at the code and at the
code + 1 and keeps the one whose count is nearer to 320 (a tie keeps the code). Then done rises, and
code holds until the next reset. A second start is ignored.

| Step | clk_ref cycles |
|---|---|
| start through its synchroniser, en rises | 3 |
| one trial (settle, window and decision) | 4 + 16 + 1 = 21 |
| seven bits, then the code and the code + 1 | 9 x 21 = 189 |
| start to done | 192 |
| each re-kick after a zero count | 23 more |

With a 1 MHz clk_ref the search takes about 192 us, so you should allow about 200 us from start to
done. The edges are counted by a free-running Gray counter in the clk_osc domain, synchronised into
clk_ref, so the two clocks need no relation. The synchroniser delays the start sample by two cycles,
which leaves the ring two cycles to start after each change of code or en.

A count of zero means that the ring has stopped. taphase_cal then pulls en low for two clk_ref
cycles, raises it again and repeats the same trial. A second zero count in a row raises err, leaves en
high and done low, and ends the search. err holds until the next reset.

rst_n is asserted asynchronously and released through two flip-flops in each clock domain. The only
paths between the domains are the Gray count and the reset synchronisers, so the flow treats clk_ref
and clk_osc as asynchronous clocks.

## Power and area

The analog supply power is the mean current into vdda at the calibrated code, times the supply, at
tt (see the characteristics table). It contains the ring, the loops, the DAC, the dividers and the
comparator with its clk_osc load, and not the iref source or the logic. The power of taphase_cal is
not measured.

The ring stage is the only drawn cell. It is 99.9 um by 153.5 um (15 328 um2) and is placed three
times, so the three stages take 0.046 mm2. The amplitude detectors, the a-node, balance and pin
servos, the DAC, the dividers, the comparator and its two dummies are not drawn yet, and neither are
the wiring of the core and the top level, whose wire loads are estimates in the netlists. The
schematics of these cells hold about 0.017 mm2 of MIM plate (the PI and servo capacitors, the divider
decoupling and the replica and comparator coupling capacitors) besides their devices and resistors, so
the area of the macro is not known yet. taphase_cal is routed on a 150 um by 150 um die, with its
cells at 41% of the core.

![Ring stage layout](stage_layout.png)

The drawn ring stage as `make layout` draws it, with the PMOS rows at the top, the NMOS rows below
them, the wiring channel to their right, and C1 (upper) and C2 (lower) at the right edge.

## Curves

<!-- generated begin: figure-codes -->
![Ring frequency against code](datasheet_codes.png)

Ring frequency against code at each corner, from the record "taphase at codes 0, 64 and 127" (commit 4d244c0), written by flow/datasheet.tcl. Only the codes of the record are measured, and the lines between them are straight. The dashed line is 20 MHz, and the dotted lines are 17 and 23 MHz.
<!-- generated end: figure-codes -->

<!-- generated begin: figure-startup -->
![Sensor currents after en](datasheet_startup.png)

The current of iout_p0 and the peak of each cycle of the three sensor currents after en rises, at tt and code 64, from `/work/ci_clone/build/signoff/taphase/spec/osc/tt/osc.dat`, written by flow/datasheet.tcl.
<!-- generated end: figure-startup -->

While en is low the control of each amplitude loop is preset above its holding point, so the ring
starts with its whole excess gain, and the sensor currents overshoot before the loops take hold
(design review, finding 45). At tt the first cycles reach nearly twice the final peak, and the
envelope settles over the next microsecond. The start-up figure counts from the first cycle after
which every cycle stays above 90% of the final peak, so it does not show the overshoot. You should
allow for it at the electrodes and in the receiver.

<!-- generated begin: figure-thd -->
![THD at each corner](datasheet_thd.png)

Worst THD of the three sensor currents at each corner, code 64, from the thd row of `signoff run signoff/taphase.toml` in the clean-clone run of `.ci/run` at commit 7db6559, 2026-12-25 15:31 UTC, written by flow/datasheet.tcl. The dashed line is the limit and the dotted line the stretch goal.
<!-- generated end: figure-thd -->

![Sensor currents at tt](osc_tt.png)

The three sensor currents at tt and code 64, from the osc bench as `make osc` drew them in a fresh
clone of commit 7db6559 (schematic cells with the ring stages extracted from their layout).

## Writing the tables

The tables and the three curves above are written by `make datasheet`, which runs
`tclsh flow/datasheet.tcl`. It reads `spec/table.md` and `spec/values.csv` from the folder that
`signoff run signoff/taphase.toml` leaves (`build/signoff/taphase/spec`), draws the start-up curve
from its `osc/tt/osc.dat` and the THD curve from its values, draws the code curve from
`runs/codes.csv`, and rewrites every block between the generated markers of this file. You run it
from the project root after the sign-off run, at the same commit, because each block names the
checkout's commit at the time of the run.

`make datasheet DATASHEET_RUN=DIR` takes the spec folder of another run, such as one that
`signoff sim` leaves, and `DATASHEET_OPTIONS` passes further options to the script.

| Option | Default | Meaning |
|---|---|---|
| `-run DIR` | `build/signoff/taphase/spec` | the spec folder of the run |
| `-doc FILE` | `doc/datasheet.md` | the document to rewrite |
| `-what TEXT` | the command of the run | words that name the run in each block |
| `-commit HASH` | the newest commit of the checkout before the run | the commit of the run, needed where the run folder is in no checkout |
| `-codes CSV` | `runs/codes.csv` | frequency against code, any CSV with the columns corner, code and f_mhz |
| `-startup FILE` | `osc/tt/osc.dat` of the run | the osc waveform for the start-up curve |
| `-tables-only` | | leaves the curves and their captions as they are |

A missing file, a line of either table that it cannot read, or a table row whose values do not match
`values.csv` makes it exit with 1 and leaves this file unchanged. A figure that the run did not measure
is written as not measured, with its reason from `signoff/pending`, and a row that the run did not
hold is written as not in this run. The tcltest cases of the script are in `tests/datasheet.test`, and
`make test` runs them with the others.
