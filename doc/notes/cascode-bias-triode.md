# Sensor mirrors in triode under their cascodes

The wide-swing cascode bias vcp came out at 0.54 V, which left the PMOS mirror devices 0.11 V of
drain-source voltage. They ran in triode, and the diode then needed 1.34 V of gate drive. Note that
pfet_01v8 has a threshold of about 1.0 V here, so the PMOS headroom is smaller than usual.

The vcp diode was made long (W = 1 um, L = 5 um), which moves vcp to about 0.4 V and gives the mirror
devices about 0.2 V.

The figures come from scratch ngspice runs of the schematic netlists at the corners named, which are not kept under runs/.
