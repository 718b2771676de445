# Model ran slow: the loop's ripple reaches the ring

The first fitted model ran 1.0 to 2.2% under the transistors at code 64 at the five corners, with its
ring amplitude and loop controls within a few percent of the transistors'. Its stage had been fitted
to the measured admittances at 20 MHz with the aux off and with the aux near its working share, and
its small-signal ring frequency matched the transistors' within 0.2%.

Scratch runs at tt found two causes. The transistor ring with the loop controls held by a source (no
detector) ran 0.5 to 0.7% over the model held the same way, and the closed loop added about 0.5% more
to the transistors and took about 0.45% from the model. The transistors' vagc carries 9.7 mV of
ripple at f and 3.0 mV at 2f, because the detector's two halves reach vagc through unequal mirrors,
while the model's rectifier was symmetric and gave 4.4 mV at 2f only. An AC drive on vagc then showed
that the ripple reaches the ring by itself: it moves the aux tail, and the tail's node couples into a
(3.3 uS at 20 MHz), o_next (2.4 uS) and b (0.6 uS), which a differential aux model cannot carry.

The model now takes each half of the rectified sensor current through a pole of its own, fitted to
the mean, fundamental and second harmonic of the detector's current at two amplitudes at 20 MHz, and
feeds each aux tail current into a, b and o_next through a high-pass and a pole, fitted to vagc's
admittances at 20 MHz and 40 MHz. The model's ripple came to 8.0 mV at f and 2.7 mV at 2f, and tt at
code 64 moved from -1.4% to -0.9% against the transistors.

The aux's lag and the feedthrough were first fitted at code 64 only. The aux's lag is 16.9 degrees at
20 MHz at code 0 and 7.2 degrees at code 127 (tt), because its mirror's pole follows the tail current,
so the model ran 2.5% under the transistors at code 0 and 1.7% over them at code 127. Both are now
measured at codes 0, 64 and 127 and fitted as laws of the tail current, and every corner lies within
1.6% at codes 0, 64 and 127 and within 1.8% at its code nearest 20 MHz (the record "taphase model
against the transistors"). The rest at code 64, 0.3 to 1.3% under, is the held-loop difference, which
is not explained yet.
