# Amplitude loops under mismatch: the pins still clip

The first mismatch record with the amplitude loops (runs/mismatch-1.md, commit 4e3eba0, osc at tt
over the 30 fixed-seed samples, schematic cells with the extracted stage) has 29 rings running where the circuit without loops had 22. The
loops hold the mean sensor peak between 13.7 and 21.6 uA, but the three currents of one sample still
differ by up to 41 percent and their phases by up to 16 degrees.

Two causes show in the samples.

- Every running sample but three has a pin more than 100 mV from vmid, up to 693 mV. The balance servos
  null each stage's unit replica, and the offset of the gain-4 copies flows into the 150 kOhm pin leg.
  With the sensor tail doubled (see the note on the sensor pair's distortion) that offset doubled too.
  A pin that far off clips the output on one half wave, which makes the THD of that sample -13 to
  -25 dBc and spoils its peak and phase.
- In samples with pins near vmid (13, 16, 22, 29) the amplitude error is 2 to 21 percent. In sample 13
  two loop controls sit at 1.11 and 1.15 V, where the aux is off, so the excess over the critical ratio
  does not cover the gain error of those stages and the amplitude there is set by compression. Sample
  7 does not start at all.

The fixes still to come are a DC path for the pins' own copy offset that does not load the pin at
20 MHz, and a larger excess or aux range together with larger detector devices (design review,
findings 42 and 46).

## Second record: with the pin servos

runs/mismatch-2.md (commit 25bc63e) adds a DC servo on each electrode pin and has the aux drawn in
the stage. 29 of 30 rings run (sample 17 stops, sample 7 now runs). 27 of the 29 hold every pin
within 60 mV of vmid, against none in the first record; sample 10, whose a node sits 98 mV off and
whose output clips, still reaches 413 mV. The amplitude error fell to 0.5 to 17.9 percent and the
phase error is 1.4 to 17.6 degrees. In that circuit the balance servos were still the weak-pair
integrators with a 2-unit trim, and several sat at their ends; the balance servo has since been
rebuilt on the pin servo's integrator with three times the range (design review, finding 47). The
a nodes are still up to 102 mV off: the a-node servo is the one integrator left that slews.
