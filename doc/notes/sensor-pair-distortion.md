# Sensor pair: its own distortion set the THD

With a tail of 8 sbias units the sensor pair gave its 5 uA replica peak (20 uA at the pins) at about
0.63 of its tail, so it ran at (a - b)/(2 n UT) of about 0.73, where its tanh alone makes about
-27 dBc of third harmonic. With the amplitude loops holding the ring at that level, the osc bench at tt
gave a sensor THD of -26.1 dBc against -29.0 dBc for a0 - b0, and -23.9 dBc at ss_hot.

The tail was doubled to 16 units and the mirror units were left as they were. The same sensor current
now needs half the ring swing, so both the sensor pair and the main pair run nearer their linear range:
at tt the sensor THD went to -41.0 dBc and a0 - b0 to -36.4 dBc, and every corner is under -34 dBc.
The pins carry 32 uA of DC on each side instead of 16 uA, which costs about 0.15 mA for the three
stages.

The figures come from scratch osc runs of the working tree (schematic cells, extracted stage, code 64),
which are not kept under runs/.
