# Tails ran 40% high from the DAC

The first DAC drew its output diode as one 4 um finger, while the tails in the core are 1 um fingers
mirrored from a diode of 9 such fingers. The narrow-width threshold shift made the tails carry about
40% more current than planned, k rose to 0.21, and the whole circuit did not oscillate at code 64.

The nbias diode is now 9 fingers of W = 1 um, L = 1 um, the same unit as every tail.

The figures come from scratch ngspice runs of the schematic netlists at the corners named, which are not kept under runs/.
