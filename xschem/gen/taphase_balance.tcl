# taphase_balance schematic

source [file join [file dirname [info script]] schgen.tcl]
namespace import schgen::*

begin taphase_balance taphase_balance.tcl "sensor balance servo: integrates inp - inn through RIN on CI, steers 6 sbias units between outp and outn"

# integrator: a resistor into the OTA's virtual ground, so a replica error of a few hundred mV
# charges CI linearly instead of slewing a weak pair. inn must be a quiet reference (vmid): a
# Miller integrator copies every move of inn onto vo, and the trim pair would take vpin's moves
# under the pins' common current as a balance error.
res RIN 960 -150 {inp vn vssa} 525 res_xhigh_po_0p35 "3 MOhm: with CI sets unity gain\nunder f0/50"
nmos MI1 260 -200 {d1 inn itail vssa} 4 4 "W=4 L=4: 0.8 mV offset sigma"
nmos MI2 640 -200 {vo vn itail vssa} 4 4 "same as MI1" -flip
nmos MIT\[1:0\] 430 -50 {itail sbias vssa vssa} 1 1 "2 sbias units: 2 uA for CI\nagainst a 1 V error"
wire MI1.s {280 -140} {620 -140} MI2.s
wire MIT.d {450 -140}
name {340 -140}
pmos MI3 300 -400 {d1 d1 vdda vdda} 8 2 "low threshold: d1 near 1.3 V keeps\nthe pair in saturation up to a 1.8 V input" -flip -lvt
pmos MI4 600 -400 {vo d1 vdda vdda} 8 2 "same as MI3" -lvt
wire MI3.g MI4.g
wire MI1.d [diode MI3]
name {280 -300}
wire MI2.d MI4.d
mim CI 800 -240 {vo vn} 24 24 "1.2 pF"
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

# trim pair, sinking from both sensor diodes so neither can be driven off, and half its tail given
# back to each diode, so the diodes keep their DC and the sensor copies their class-A headroom
nmos MT1 1400 -200 {outp vo ttail vssa} 4 1 "W=4 L=1: low VGS keeps the tail\nin saturation at ss_cold"
nmos MT2 1780 -200 {outn vkick ttail vssa} 4 1 "same as MT1" -flip
nmos MTT\[5:0\] 1570 -50 {ttail sbias vssa vssa} 1 1 "6 sbias units: +-6.6 uA,\n+-26 uA at a pin"
wire MT1.s {1420 -140} {1760 -140} MT2.s
wire MTT.d {1590 -140}
name {1480 -140}
stub MT1.g -40
stub MT2.g 40
pmos MSP\[2:0\] 1400 -440 {outp pb vdda vdda} 1 4 "3 units of MPB: half the tail"
pmos MSN\[2:0\] 1780 -440 {outn pb vdda vdda} 1 4 "same as MSP" -flip
wire MT1.d MSP.d
port opin {1420 -320} right
wire MT2.d MSN.d
port opin {1760 -320} right
stub MSP.g -40
stub MSN.g 40
nmos MNB 2100 -200 {pb sbias vssa vssa} 1 1 "one sbias unit"
pmos MPB 2140 -420 {pb pb vdda vdda} 1 4 "W=1 L=4: source diode" -flip
wire MNB.d [diode MPB]
stub MNB.d -40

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
wire MTT.g {1530 30} {390 30}
wire MNB.g {2040 -200} {2040 30} {1530 30}
port ipin {0 30}
rail vdda -520 0 2200
rail vssa 100 0 2200
foreach device {MI3 MI4 MSP MSN MPB} {
    tap $device.s -520
}
foreach device {MIT MTT MNB} {
    tap $device.s 100
}

finish [outdir] taphase_balance \
    {{vdda inout} {vssa inout} {en in} {enb in} {sbias in} {vkick in} {inp in} {inn in}} {{outp out} {outn out}} \
    {vdda vssa en enb sbias vkick inp inn outp outn}
