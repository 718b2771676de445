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

At the five corners without mismatch the same run held every a node within 8 mV and every pin within
83 mV of vmid, so the loops work at their nominal operating points but do not cancel the sample
offsets. The first version without servos had 7 of 30 rings stopped, so the servos did not change
how many rings start: that follows the excess over the critical ratio against the spread of the
o_next mirror ratios, which only the amplitude loops (C2/C1 at 1.1 to 1.2 times critical) address.

The cause of the remaining DC error is not isolated yet. The candidates, each to be checked by saving
the servo controls (vs) in the mismatch runs:

- the trims saturate. The a-node trim is +-2.2 uA from sbias while the o_next offset it cancels
  comes from W=2 L=0.3 and W=1 L=0.3 mirror devices at about 5.5 uA, and a large DC step on an a node
  takes the gl doublet out of its linear range;
- the balance servo nulls the unit replica, but the gain-4 output copies (W=4 L=1 PMOS, W=2 L=1 NMOS
  units carrying the full sensor diode current) have their own mismatch, about 2% sigma of 22 uA,
  which no loop sees;
- a ring at a large amplitude drives its integrators into rectification (design review, finding 30).

The figures come from the `signoff run signoff/taphase.toml` made on commit 475a448 (build/signoff,
not kept under runs/).
