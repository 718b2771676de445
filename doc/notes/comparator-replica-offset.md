# Comparator stopped on a replica that the balance servo could not null

The comparator squared a0 against b0, whose DC difference is the sum of the two servos' residual
offsets. With the doubled sensor tail a0 - b0 is only 80 to 100 mV peak to peak, and in five mismatch
samples of the osc bench at tt clk_osc still toggled, but with a duty cycle from 33 to 74 percent.

The first replacement compared r0 with vpin and relied on the balance servo to hold r0's average at
vpin. In sample 1 the servo's trim had run out (its pins sat from 0.31 to 1.28 V), r0 was 141 mV
below vpin against a swing of 93 mV peak to peak, and clk_osc did not toggle. Comparing r0 with its
own average (300 kOhm and 1 pF) mended sample 1, but in sample 4 r0 sat 229 mV above vpin (1.22 V at
1.8 V). That is beyond the comparator's input range. In a scratch run of the comparator alone at tt,
inputs 0.2 V above vdda/2 already skewed a 30 mV sine to a 58 percent duty cycle and gave no edges
for a 5 mV sine, and here clk_osc stayed high.

The same 300 kOhm and 1 pF now couple r0 onto vpin. The capacitor takes r0's DC and the comparator
compares the node between them (pass0) with vpin, so both inputs sit at vpin in every sample and see
r0's swing less 2.7 percent at 20 MHz. r1 and r2 carry the same network and a dummy comparator. The
series branch on each replica lowers the balance loop's phase margin in the servo bench from 76.3 to
71.1 degrees at tt and from 76.1 to 71.0 degrees at ff_cold, and its unity gain at ff_cold from 331
to 307 kHz. In the osc bench at tt, clk_osc now toggles on every cycle in the nominal run and in
mismatch samples 1 to 4, with clk_err_pct from 0.004 to 0.057 and a duty cycle from 41 to 54 percent.

Taking the comparator off a0 and b0 also removed its input capacitance from the ring, so the osc
bench frequency at tt and code 64 rose from 22.25 to 22.75 MHz.
