# Amplitude detector: quarter copies by width moved with the corner

The first detector took a quarter of each rectifier half by width: a W=2 NMOS beside the W=8 diode
and a W=4 PMOS beside the W=16 diode, all at L=1. In this kit a narrow device does not carry its width's
share, and the error differs between NMOS and PMOS and moves with the corner. Single-device operating
points gave 0.91 and 1.31 of a quarter at tt, 0.85 and 1.22 at ss 85 C, and 0.96 and 1.44 at ff
-20 C. The osc bench then put the sensor peak at 26.2 uA at ss_hot and 15.7 uA at ff_cold with 20.4 uA
at tt, so the spread was wider than the reference's PTAT law by 8 to 9 percent at the ends.

Each half is now four equal units with one more unit as its copy, and the reference is 6 of 7 equal
PMOS units on one sbias unit. With 7/8 the sensor peak was 20.0 uA at tt, 16.8 and 24.5 uA at ss_cold
and ss_hot, and 16.3 and 24.5 uA at ff_cold and ff_hot, within 3 percent of the PTAT law.

The figures come from scratch osc runs of the working tree at code 64 (schematic cells, extracted
stage), which are not kept under runs/. The signoff run of commit f209647 gave 19.5 uA at tt and 15.8 to
24.0 uA over the corners with the 6/7 reference.
