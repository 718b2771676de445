# DC servos under mismatch: the pins and a nodes still leave their ranges

With the a-node and balance servos in the circuit and the drawn stage extracted, the 30 mismatch
samples of the osc bench at tt (code 64) gave:

| figure | result | row |
|---|---|---|
| rings that did not oscillate | 8 of 30 | phase_mismatch, amp_mismatch |
| worst a node from vmid, running rings | 2.1 to 190 mV (median 29 mV), 11 over 20 mV | a_node_dc_mismatch |
| worst pin from vmid, running rings | 75 to 548 mV (median 299 mV), all 22 over 60 mV | pin_dc_mismatch |
| amplitude error | 0.4 to 13.5% (median 4.3%) | amp_mismatch |
| phase error | 0.8 to 7.8 degrees | phase_mismatch |

These figures come from the `signoff run signoff/taphase.toml` made on commit 475a448 (build/signoff,
not kept under runs/). At the five corners without mismatch the same run held every a node within
8 mV and every pin within 83 mV of vmid.

## What the servo controls showed

Every figure from here on comes from a working run in a scratch folder, on the circuit as the osc
bench runs it (the drawn stage extracted, the other cells schematic); none is a recorded run.

Samples 1 to 8 of the osc bench (its fixed seed, tt, code 64) were run again on commit c377c07 with
one more save line in a scratch copy of the bench, so that each integrator's output (vs), each
replica node and vpin could be read. These were working runs in a scratch folder, not recorded runs.

- The a-node trims saturate. In sample 2 servo0's vs reached 1.705 V and a0 stayed 193 mV below vmid;
  samples 5 to 8 had one a node 57 to 66 mV off with its vs at 0.35 V or above 1.42 V. The trim ran
  from two sbias units (about +-2.2 uA), while the offset it cancels comes from the o_next mirrors
  (L=0.3), which carry half a ring tail (about 5.3 uA at code 64) and follow nbias.
- The balance trims sat at their lower limit (vs 0.46 to 0.53 V) in samples 2, 5, 6 and 7, with the
  replica 38 to 108 mV from vpin.
- Where the replica was nulled, a pin still sat up to 308 mV from vmid (sample 3): the gain-4 output
  copies carry their own error, which no loop sees.
- vpin itself moved from 113 mV below to 53 mV above vmid: the pins' common current flows through
  the six legs into the divider, whose source resistance is about 45 kOhm.
- The integrators slew. Both drive a W=2 or W=4, L=4 pair in weak inversion from about 60 nA, so
  once the input error passes about 50 mV vs moves at no more than I/CS. In the scratch variants
  below several vs were still ramping 4 us after enable.

The sensor pair also turns the follower's DC error into a balance error: the o_fb mirror offset
(about 1.8 uA sigma) leaves a - b about 11 mV sigma from zero, which the sensor pair (about 120 uS)
turns into about 1.3 uA sigma at e1, 5 uA sigma at a pin. This is a reading of the circuit, not a
measured figure.

## Tried and not kept: a wider a-node trim

A trim tail of four nbias units, half a ring tail, would follow the code as the offset does (design
review, finding 29); with CS 18 x 18 um (0.65 pF) the servo bench met its rows at the five corners
(unity gain 74 to 251 kHz, phase margin 87 to 91 degrees, schematic), and the osc bench at the five
corners without mismatch kept every row it met before (THD -26.86 dBc at tt and -26.13 dBc at ff_hot,
sensor peak 18.57 uA at tt). But samples 1 to 6 at tt were no better: the a nodes of samples 2, 5 and
6 sat 175, 66 and 65 mV from vmid (193, 57 and 61 mV with the committed servo). The integrator slews
at 60 nA into 0.65 pF, about 90 mV/us, and its vs was still moving at 4 us. The trim pair is also
short of headroom: W=1 L=4 with its gates near 0.9 V leaves its tail node at 79 mV, in triode, so
the four units gave 3.9 uA in all at tt (servo bench operating point), and the reviewer's DC sweep
of the committed two-unit trim gave +-2.3 uA at tt and +-1.6 uA at ss_cold (design review, finding
38). The a-node servo needs both a wider trim of lower VGS and a faster integrator.

## Tried and not kept: a degenerated integrator

With the four-unit trim, degenerating the a-node integrator's pair by 1 MOhm of xhigh_po in each
source, with a tail of half an sbias unit, gave it a linear range of about +-0.5 V and a slew current of 0.5 uA, and the servo
bench met its rows (unity gain 83 to 265 kHz with CS 13 x 13 um). But the osc bench at the five
corners (schematic, no mismatch) raised the sensor peak (tt 19.37 uA against 18.57 uA, ff_hot 24.5
against 23.6 uA) and the THD row, met before, missed: -25.98 dBc at tt, -25.72 at ff_cold, -25.23 at
ff_hot against -26. The same trim without the degeneration gave -26.86 dBc and 18.57 uA at tt and
-26.13 dBc at ff_hot, so the degeneration raised the excess over the critical ratio, most likely
because the gate on the a node, whose source now follows it, takes less of the node's capacitance.
That cause was not isolated further.

## Tried and not kept: the balance servo on the pin

In a scratch copy, each balance servo sensed its p pin through 137 kOhm and 0.4 pF against vmid,
with eight sbias units of trim, the degenerated integrator above, and a series 55 kOhm with 5.9 pF in
place of CS. A reviewer who had no part in it ran an earlier version of it (design review, findings
35 to 41). The loop met its rows at the five corners (unity gain 165 to 330 kHz, phase margin 90 to
92 degrees), but its DC settled too slowly. At tt without mismatch the pins start 540 mV above vmid
(the output copies' systematic error against the replica's, about 4 uA at a pin) and were still
60 mV off at 3.9 us; the tt pin_dc row, met with the replica servo, would be lost. The gain of 4 into
the 137 kOhm pin leg forces a small integrator transconductance on a large capacitor, so the slew
current and the integrator's zero below the unity gain make the DC settle over several microseconds.
A first version without degeneration slewed at about 15 mV/us and left pins up to 725 mV off.

So the balance servo stays on the replica. What would close pin_dc_mismatch:

- make the output copies match the replica by design (the same drain conditions for the diode, the
  replica and the four output units), so the systematic part goes, and size them for matching;
- take the sensor pair's input DC out of a - b (the follower's offset), for example with the
  comparator's DC removal;
- a pin servo whose trim is preset near its last value, so that it does not have to slew from zero.
