# Sensor mirror gain set by width

The first sensor mirrors made their gain of 4 with one wide device (W = 8 um against a 2 um input).
In this PDK the threshold moves with the finger width: the wide PMOS read 1.029 V against 1.014 V, and
the output gave 14.9 uA instead of 18.8 uA. The NMOS side erred the other way, so the pin carried a
7 uA offset.

Every ratio in the cells is now made with fingers of one width (nf), so the unit devices are equal.

The figures come from scratch ngspice runs of the schematic netlists at the corners named, which are not kept under runs/.
