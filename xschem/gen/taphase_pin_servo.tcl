# taphase_pin_servo schematic

source [file join [file dirname [info script]] schgen.tcl]
namespace import schgen::*

begin taphase_pin_servo taphase_pin_servo.tcl "sensor pin DC servo: integrates the pin against vmid through RIN on CI, trims out by +-6 sbias units"

# integrator: a resistor into the OTA's virtual ground, so a large pin error charges CI linearly
# instead of slewing a weak pair
res RIN 960 -150 {inp vn vssa} 525 res_xhigh_po_0p35 "3 MOhm: with CI sets unity gain\nnear 300 kHz, under f0/50"
nmos MI1 260 -200 {d1 vmid itail vssa} 4 4 "W=4 L=4: 0.8 mV offset sigma"
nmos MI2 640 -200 {vo vn itail vssa} 4 4 "same as MI1" -flip
nmos MIT\[1:0\] 430 -50 {itail sbias vssa vssa} 1 1 "2 sbias units: 2 uA for CI\nagainst a 1 V pin error"
wire MI1.s {280 -140} {620 -140} MI2.s
wire MIT.d {450 -140}
name {340 -140}
pmos MI3 300 -400 {d1 d1 vdda vdda} 8 2 "low threshold: d1 near 1.3 V keeps\nthe pair in saturation up to a 1.8 V input" -flip -lvt
pmos MI4 600 -400 {vo d1 vdda vdda} 8 2 "same as MI3" -lvt
wire MI3.g MI4.g
wire MI1.d [diode MI3]
name {280 -300}
wire MI2.d MI4.d
mim CI 800 -240 {vo vn} 28 28 "1.6 pF"
wire {620 -300} {1080 -300}
wire {800 -300} CI.p
name {700 -300}
wire CI.m MI2.g
wire RIN.m {960 -100} {800 -100} {800 -200}
name {880 -100}

# preset: vo sits on vkick while en is low, where the trim pair is balanced
nmos MPN 1060 -200 {vo enb vkick vssa} 1 0.15 "preset switches"
pmos MPP 1060 -420 {vo en vkick vdda} 1 0.15 "" -note above
wire MPP.d MPN.d
wire MPN.s {1080 -150} {1160 -150}
port ipin {1160 -150} right
stub MPP.s 40

# trim pair against vkick: the vkick side sinks from out, the vo side sources into it through a
# PMOS mirror, so both halves come from one tail and stay balanced from the first cycle. vkick is
# there before en rises; the OTA's own d1 sits near 0.7 V with this kit's PMOS threshold, too low
# for the pair's tail.
nmos MA 1300 -200 {out vkick ttail vssa} 4 1 "W=4 L=1: low VGS keeps the tail\nin saturation at ss_cold"
nmos MB 1680 -200 {xb vo ttail vssa} 4 1 "same as MA" -flip
nmos MK\[11:0\] 1470 -50 {ttail sbias vssa vssa} 1 1 "12 sbias units: +-13 uA"
wire MA.s {1320 -140} {1660 -140} MB.s
wire MK.d {1490 -140}
name {1400 -140}
stub MA.g -40
stub MB.g 40
pmos MPD 1640 -420 {xb xb vdda vdda} 4 1 "W=4 L=1: a fast mirror,\nlittle drain on the pin"
pmos MPO 1340 -420 {out xb vdda vdda} 4 1 "same as MPD" -flip
wire MB.d [diode MPD]
name {1660 -300}
wire MPD.g MPO.g
wire MPO.d MA.d
port opin {1320 -300} right

# ports and supplies
wire MI1.g {0 -200}
port ipin {0 -200}
wire RIN.p {960 -240} {1020 -240}
port ipin {1020 -240} right
wire MPN.g {1000 -200}
port ipin {1000 -200}
wire MPP.g {980 -420}
port ipin {980 -420}
wire MIT.g {390 30} {0 30}
wire MK.g {1430 30} {390 30}
port ipin {0 30}
rail vdda -520 0 1900
rail vssa 100 0 1900
foreach device {MI3 MI4 MPD MPO} {
    tap $device.s -520
}
foreach device {MIT MK} {
    tap $device.s 100
}

finish [outdir] taphase_pin_servo \
    {{vdda inout} {vssa inout} {en in} {enb in} {sbias in} {vmid in} {vkick in} {inp in}} {{out out}} \
    {vdda vssa en enb sbias vmid vkick inp out}
