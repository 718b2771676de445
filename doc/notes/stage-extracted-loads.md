# Extracted loads of the drawn ring stage

The ring stage `taphase_stage` (one OTA, its a-node load, the amplitude loop's aux, C1 and C2) is drawn
by `layout/taphase_stage.tcl`, and the core instantiates it three times. Every bench that includes the core
simulates the stage as Magic extracts it, with capacitance only. The core therefore carries no estimated
wire loads on the a and b nodes, and the OTA and the aux none on their inner nodes. The 20 fF loads on
the sensor pins stay in the core, because the wires from the stages to the pins are not drawn yet.

## Layout of the fast nodes

The mirror nodes d1, d2, n1 and n2 set most of the stage's extra lag at 20 MHz, so the stage is drawn to
keep them short:

- The fast sink is split into its two mirrors (M11 with M10, M12 with M13), which flank the main pair in
  one band at the top of the NMOS block. The fast mirror is the lowest PMOS row, centred over that band.
- The four nodes have no spine. Each one joins its tracks with a metal 3 strap across the well edge.
- The main pair and the fast mirror have their gates contacted from below, so that the drain tracks of
  the main pair and the gate tracks of the mirror face each other across the well edge.
- The diodes M4, M7, M10 and M12 join drain and gate inside the unit.
- The drains of M1, M2, M6 and M9 keep a quarter of their metal 1, at the end towards their track.

The main pair, the tails and the sensor mirrors keep their common-centroid patterns, and the fast mirror
and the two halves of the fast sink are symmetric about the centre line of the band. The replica's
inner nodes h7 and g5 are strapped in the same way, and M40 sits beside M37 in the bias row.

## What the extraction gives

The table lists the extracted wiring of each node at the final capacitor sides, summed over every
capacitor that Magic attaches to the node, against the estimate that the schematic was designed with.

| node | estimate (fF) | extracted (fF) |
|---|---|---|
| a | 15 | 58.3 |
| b | 10 | 85.0 |
| d1 | 5 | 6.2 |
| d2 | 5 | 6.3 |
| n1 | 5 | 3.1 |
| n2 | 5 | 3.7 |
| o_next | none | 12.3 |
| o_sp, o_sn | none | 46.4, 43.0 |
| o_rep | none | 30.8 |

Coupling to tail and to the main pair's gates makes up 2.2 fF of d1 and 3.0 fF of d2.

Most of the a and b figures is not wiring. Magic's sky130A extraction counts the metal 4 over the top
plate of a cap_mim_m3_1 as metal 4 over metal 3, although the plate lies between them. A lone capacitor
extracted the same way gives 22.1 fF between the plates at 15.58 um and 67.8 fF at 27.74 um, about 4.4%
of each, plus 1.6 and 2.9 fF from the top plate to the substrate. The rest, 34.6 fF on a and 14.3 fF on
b, is the spines, straps and device terminals.

## Capacitor sides

C2 is set so that its plate with its extracted wiring carries, at tt, what the schematic gave with its
estimate. C1 was first set the same way (15.58 um), and then reduced to 15.2 um, because the a-node
servos added their own load to each a node and the osc bench at tt on the extracted stage gave only
14.1 uA of sensor peak at 15.58 um, against 18.6 uA at 15.2 um (scratch runs, not kept under runs/). The MIM figures follow the kit's model card at tt (2.0 fF/um2 over the side less
0.025 um, and 0.19 fF/um of perimeter).

| capacitor | schematic side (um) | schematic total at tt (fF) | drawn side (um) | MIM at tt (fF) | extracted total (fF) |
|---|---|---|---|---|---|
| C1 (a) | 16.25 | 538.8 + 15 = 553.8 | 15.58, then 15.2 | 495.7, then 472.2 | 554.1, then about 530 |
| C2 (b) | 28.4 | 1631.8 + 10 = 1641.8 | 27.74 | 1557.3 | 1642.3 |

The sides in the layout table and in `spice/taphase_stage.spice` must stay equal, or lvs fails. If the
metal 4 part turns out not to be real, both totals fall by about 4%, and C2/C1 moves by only 0.1%.
At the other corners the MIM part follows the corner's capacitance while the wiring does not, which moves
C2/C1 by up to 0.6%, upwards where the capacitance is high.

## Effect on the ring

The lag of o_next at 20 MHz comes from an AC run of one stage at code 64 and tt, with a driven and the
follower loop closed.

| stage | lag at 20 MHz (deg) |
|---|---|
| schematic OTA, no wiring | 2.96 |
| schematic OTA with the four 5 fF estimates | 3.84 |
| extracted stage | 4.07 |

The whole circuit on the extracted stages at tt and code 64 gives:

| figure | value |
|---|---|
| f_osc_mhz | 20.63 |
| sensor_peak_ua | 14.11 |
| thd_dbc | -31.57 |
| startup_us | 0.279 |
| ring_swing_mv | 116 |

The drawn stage's follower loop keeps its margin: the stage row gives 91.1 to 92.0 degrees over tt,
ss_cold and ff_hot.

The figures come from `signoff extract`, `signoff run signoff/taphase_stage.toml`, `signoff sim
signoff/taphase.toml osc --corner tt --samples 0` and scratch AC runs of one stage, none of them kept
under runs/.

## The aux in the stage

The aux (`taphase_aux`) is drawn inside the stage. Its steering pair and its aux pair, each W=6 as two
W=3 units in a common-centroid row, flank the sensor pair, whose a input the aux pair shares. The
three nbias units of the steering tail and the 1:1 tail mirror are interdigitated in the row below,
which is flipped so that cs and atail face the pairs' sources. The two PMOS mirrors sit side by side
just above the fast mirror. The inner nets cs, atail, sp, sn and da are strapped like the fast nodes,
and the core no longer carries the 10 fF estimates on each a and b node. The stage grew from 98.9 um
by 133.9 um to 99.9 um by 153.5 um.

The table compares the extracted wiring of the stage with and without the aux, at the committed
capacitor sides. A ring a node carries the o_next of one stage and the a of the next.

| node | without the aux (fF) | with the aux (fF) |
|---|---|---|
| a | 52.7 | 60.5 |
| b | 85.1 | 91.5 |
| o_next | 12.3 | 25.0 |
| d1, d2 | 6.2, 6.3 | 6.4, 6.8 |
| n1, n2 | 3.1, 3.6 | 3.7, 4.2 |
| e1, e2 | 47.5, 42.9 | 50.8, 48.2 |

Each ring a node then carries 85.5 fF of extracted wiring, against 75.0 fF with the 10 fF estimate,
and each b node 91.5 fF against 95.1 fF. The aux's own nets carry 10 to 14 fF each.

The osc bench at code 64 compares the core with the aux outside the stage and its estimates (commit
065e06e) against the stage with the aux drawn inside.

| figure | tt, aux outside | tt, aux inside | ss_cold, outside | ss_cold, inside | ff_hot, outside | ff_hot, inside |
|---|---|---|---|---|---|---|
| sensor_peak_ua | 19.54 | 19.39 | 16.41 | 16.31 | 23.87 | 23.67 |
| thd_dbc | -42.9 | -44.4 | -37.5 | -38.2 | -40.9 | -40.5 |
| startup_us | 0.284 | 0.291 | 0.325 | 0.312 | 0.249 | 0.254 |
| a_dc_err_mv | 3.6 | 3.6 | 4.8 | 4.7 | 2.8 | 2.8 |
| pin_dc_err_mv | 31.0 | 30.8 | 39.0 | 37.5 | 23.1 | 23.3 |
| f_osc_mhz | 22.67 | 22.93 | 18.39 | 18.57 | 27.18 | 27.50 |

The frequency rises by about 1% at every corner run. The agc bench at tt gives an overshoot of 2.9% and a
settling time of 0.89 us, against 3.1% and 0.93 us before. The stage row gives 89.8 to 90.8 degrees over
tt, ss_cold and ff_hot, against 90.3 to 91.2 degrees before, and the servo bench at tt gives the a-node
loop 87.6 degrees at 218 kHz and the balance loop 71.2 degrees at 245 kHz, with each aux at half its
tail, against 86.9 degrees at 225 kHz and 71.1 degrees at 245 kHz with no aux in that bench.

These figures come from `signoff extract`, `signoff run signoff/taphase_stage.toml` and `signoff sim
signoff/taphase.toml` with `--samples 0` for the osc, agc and servo benches, on the stage with the aux
and on commit 065e06e, none of them kept under runs/.
