# taphase_agc schematic

source [file join [file dirname [info script]] schgen.tcl]
namespace import schgen::*

begin taphase_agc taphase_agc.tcl "amplitude detector and PI controller: full-wave rectified sensor replica against an sbias reference"

# cascoded replica of the sensor pair's unit output into x. The sensor diodes' mirror halves sit
# near triode under their wide-swing cascodes, so an uncascoded copy reads up to 40% high.
pmos MC1 300 -760 {h1 e1 vdda vdda} 4 1 "W=4 L=1: the sensor diode's unit" -flip
pmos MC2 620 -760 {h2 e2 vdda vdda} 4 1 "same as MC1"
pmos MCC1 300 -620 {x vcpa h1 vdda} 4 0.5 "L=0.5: the sensor cascode" -flip
pmos MCC2 620 -620 {y vcpa h2 vdda} 4 0.5 "same as MCC1"
wire MC1.d MCC1.s
name {280 -700}
wire MC2.d MCC2.s
name {640 -700}
nmos MY1 600 -200 {y y vssa vssa} 2 1 "W=2 L=1: turns the e2 copy round" -flip
nmos MY2 320 -200 {x y vssa vssa} 2 1 "same as MY1"
wire MCC2.d {640 -400} MY1.d
name {640 -400}
wire [diode MY1 MY1.d 40] MY1.d
wire MY1.g {640 -200} {640 -120} {280 -120} {280 -200} MY2.g

# cascode bias as the stage makes its vcp
nmos MV1 60 -200 {vcpa sbias vssa vssa} 1 1 "one sbias unit"
pmos MV2 60 -760 {vcpa vcpa vdda vdda} 1 5 "W=1 L=5: the stage's vcp diode"
wire MV1.d [diode MV2]
wire {80 -680} {340 -680} {340 -620} MCC1.g
wire MCC1.g MCC2.g
name {200 -680}

# class-AB rectifier: x stays within a few tens of mV, one side takes each half wave
nmos MDN\[3:0\] 860 -200 {x x vssa vssa} 2 1 "4 units of W=2 L=1: positive half; a W ratio\nof one device would not give 1/4 in this kit"
nmos MCG\[3:0\] 1160 -380 {p vgn x vssa} 2 1 "4 units as MDN: common gate, negative half" -flip
pmos MDP\[3:0\] 1180 -620 {p p vdda vdda} 4 1 "4 units of W=4 L=1: takes the negative half" -flip
wire MCC1.d {320 -480} {880 -480} MDN.d
wire MY2.d {340 -480}
name {500 -480}
wire [diode MDN MDN.d 40] MDN.d
wire MCG.s {1140 -300} {880 -300}
wire MCG.d [diode MDP]
name {1140 -500}

# vgn: two vgs at the quiescent current, so the idle current is a quarter of an sbias unit
nmos MQ1 1560 -200 {q sbias vssa vssa} 1 1 "one sbias unit"
pmos MQ2 1540 -620 {q q vdda vdda} 4 1 "W=4 L=1 to W=1 with MQ3: 1/4" -flip
pmos MQ3 1840 -620 {vgn q vdda vdda} 1 1 "quarter unit"
nmos MQ4\[3:0\] 1820 -380 {vgn vgn m vssa} 2 1 "same as MCG" -flip
nmos MQ5\[3:0\] 1820 -200 {m m vssa vssa} 2 1 "same as MDN" -flip
wire MQ1.d [diode MQ2]
name {1580 -400}
wire MQ2.g MQ3.g
wire MQ3.d [diode MQ4]
wire [diode MQ5 MQ5.d 40] MQ4.s
name {1800 -300}
wire MCG.g {1200 -380} {1200 -460} {1860 -460}
name {1700 -460}

# outputs, a quarter of each half wave, both sinking from vagc
nmos MON 2300 -200 {vagc x vssa vssa} 2 1 "one MDN unit: 1/4"
pmos MOP 2620 -620 {f p vdda vdda} 4 1 "one MDP unit: 1/4"
nmos MF1 2660 -200 {f f vssa vssa} 2 1 "W=2 L=1: 1:1 turn" -flip
nmos MF2 2960 -200 {vagc f vssa vssa} 2 1 "same as MF1"
wire MON.g {2240 -200} {2240 -80} {820 -80} {820 -200} MDN.g
wire MOP.g {2560 -620} {2560 -700} {1240 -700} {1240 -620} MDP.g
wire MOP.d MF1.d
name {2640 -400}
wire [diode MF1 MF1.d 40] MF1.d
wire MF1.g {2720 -200} {2720 -120} {2900 -120} {2900 -200} MF2.g

# reference sourced into vagc
nmos MR1 3300 -200 {r sbias vssa vssa} 1 1 "one sbias unit"
pmos MR2\[6:0\] 3280 -620 {r r vdda vdda} 2 2 "7 units of W=2 L=2" -flip
pmos MR3\[5:0\] 3580 -620 {vagc r vdda vdda} 2 2 "6 units: 6/7 of an sbias unit\nsets the sensor peak near 19.5 uA at tt"
wire MR1.d [diode MR2]
name {3320 -400}
wire MR2.g MR3.g
wire MON.d {2320 -300} {2980 -300} MF2.d
wire MR3.d {3600 -300} {2980 -300}
name {3100 -300}

# PI filter and ripple capacitor
res R1 3900 -400 {vagc vi vssa} 28.6 res_xhigh_po_0p69 "90 kOhm: sets the loop crossover\nnear 1.5 MHz"
mim CI 3900 -160 {vi vssa} 39 39 "3 pF: PI zero near a third of the\ncrossover; 2 pF settled slower"
mim CR 4200 -300 {vagc vssa} 14 14 "0.4 pF: ripple at 2 f0, its pole\nabove the crossover"
wire {3600 -300} {3760 -300} {3760 -470} {3900 -470} R1.p
wire R1.m CI.p
name {3900 -250}
wire {3900 -470} {4200 -470} CR.p

# preset of both capacitors to vkick while en is low, aux nearly off at start
nmos MPN1 4560 -360 {vagc enb vkick vssa} 1 0.15 "preset switches"
pmos MPP1 4560 -620 {vagc en vkick vdda} 1 0.15 "" -note above
nmos MPN2 4960 -160 {vi enb vkick vssa} 1 0.15 ""
pmos MPP2 4960 -420 {vi en vkick vdda} 1 0.15 "" -note above
wire {4200 -470} {4580 -470} MPN1.d
wire MPP1.d {4580 -470}
name {4400 -470}
wire {4580 -470} {4680 -470}
port opin {4680 -470} right
stub MPN1.s 60
stub MPP1.s 60
wire {3900 -250} {4100 -250} {4100 0} {4760 0} {4760 -290} {4980 -290}
wire MPP2.d {4980 -290}
wire MPN2.d {4980 -290}
stub MPN2.s 60
stub MPP2.s 60
wire MPN1.g {4480 -360}
label {4480 -360}
wire MPP1.g {4480 -620}
label {4480 -620}
wire MPN2.g {4880 -160}
port ipin {4880 -160}
wire MPP2.g {4880 -420}
port ipin {4880 -420}

# ports and supplies
wire MC1.g {360 -760} {360 -860} {-100 -860}
port ipin {-100 -860}
wire MC2.g {560 -760} {560 -880} {-100 -880}
port ipin {-100 -880}
wire MV1.g {20 -20} {3240 -20}
wire MQ1.g {1500 -200} {1500 -20}
wire MR1.g {3240 -200} {3240 -20}
port ipin {3240 -20} right
wire -net vkick {5100 -240} {5200 -240}
port ipin {5200 -240} right
rail vdda -920 -100 5100
rail vssa 60 -100 5100
foreach device {MC1 MC2 MV2 MDP MQ2 MQ3 MOP MR2 MR3} {
    tap $device.s -920
}
foreach device {MV1 MY1 MY2 MDN MQ1 MQ5 MON MF1 MF2 MR1} {
    tap $device.s 60
}
tap CI.m 60
tap CR.m 60

finish [outdir] taphase_agc \
    {{vdda inout} {vssa inout} {en in} {enb in} {sbias in} {e1 in} {e2 in} {vkick in}} {{vagc out}} \
    {vdda vssa en enb sbias e1 e2 vkick vagc}
