# Ring did not start with the first a-node load

The first cut of `taphase_gl` had tails of 1.4 times the nbias unit finger. Its transconductance was
35 uS against the main pair's 126 uS, so k was 0.28 and the critical C2/C1 became 2/(1 - 2k) = 4.5.
The ring, built at C2/C1 = 3.0, decayed after the kick.

The tails were cut to one unit finger each, which gives k of about 0.17. The C1 sweep was then repeated
on the transistor ring.

The figures come from scratch ngspice runs of the schematic netlists at the corners named, which are not kept under runs/.
