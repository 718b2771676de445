# Amplitude detector: an uncascoded sensor copy read 40% high

The first detector copied the sensor diodes e1 and e2 with plain PMOS units (W=4 L=1) into its
rectifier node, which sits about 0.5 V above vssa. The sensor diode's mirror half runs at a small
drain-source voltage under its wide-swing cascode, so the plain copy, with about 1.3 V across it,
carried 11.3 uA where the diode carried 8 uA. The loop then held the pins at 13.4 uA instead of about
19 uA at tt.

Each copy now has a cascode (W=4 L=0.5) biased by a local vcp made the way the stage makes its own
(one sbias unit into a W=1 L=5 PMOS diode). With the same reference the sensor peak went from 13.4 to
23.6 uA, and the reference was then scaled down to 3.9/4 of an sbias unit.

The figures come from scratch osc runs at tt with saved detector currents (schematic cells,
extracted stage), which are not kept under runs/.
