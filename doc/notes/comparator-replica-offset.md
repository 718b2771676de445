# Comparator stopped on a replica that the balance servo could not null

The comparator squared a0 against b0, whose DC difference is the sum of the two servos' residual
offsets. With the doubled sensor tail a0 - b0 is only 80 to 100 mV peak to peak, and in five mismatch
samples of the osc bench at tt clk_osc still toggled but with a duty cycle from 33 to 74 percent.
Its first replacement compared r0 with vpin, relying on the balance servo to hold r0's average at
vpin. In the first mismatch sample the servo's trim had run out (the pins sat 310 mV to 1.28 V), r0
was 140 mV below vpin against a swing of 93 mV peak to peak, and clk_osc did not toggle at all.

The comparator now compares r0 with its own average, taken through 300 kOhm and 1 pF to vpin. The
average follows r0's DC wherever the balance servo leaves it, and only 2.7 percent of the 20 MHz
swing reaches it. r1 and r2 carry the same network and a dummy comparator. The extra branch on each
replica lowers the balance loop's phase margin in the servo bench from 76.3 to 70.8 degrees at tt and
from 76.1 to 70.7 degrees at ff_cold, and its unity gain at ff_cold from 331 to 306 kHz.

Taking the comparator off a0 and b0 also removed its input capacitance from the ring, so the osc
bench frequency at tt and code 64 rose from 22.25 to 22.75 MHz.
