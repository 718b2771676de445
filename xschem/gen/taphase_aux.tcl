# taphase_aux schematic

source [file join [file dirname [info script]] schgen.tcl]
namespace import schgen::*

begin taphase_aux taphase_aux.tcl "auxiliary transconductor: +g(inp - inn) into out, its tail steered by vagc"

# steering pair over three nbias units
nmos MS1 260 -200 {vdda vagc cs vssa} 6 0.5 "W=6 L=0.5: weak inversion like the main\npair, full steer in about 150 mV"
nmos MS2 640 -200 {sp vmid cs vssa} 6 0.5 "same as MS1" -flip
nmos MST\[2:0\] 430 -50 {cs nbias vssa vssa} 1 1 "3 nbias units: the aux tail reaches\n3/8 of the main tail"
wire MS1.s {280 -140} {620 -140} MS2.s
wire MST.d {450 -140}
name {340 -140}

# steered current turned round to the aux tail
pmos MP1 640 -420 {sp sp vdda vdda} 2 1 "W=2 L=1: 1:1 copy" -flip
pmos MP2 940 -420 {sn sp vdda vdda} 2 1 "same as MP1"
wire MP1.g MP2.g
wire MS2.d [diode MP1]
name {620 -300}
nmos MN1 1100 -50 {sn sn vssa vssa} 1 1 "nbias unit size, so the aux tail\ncopies it 1:1" -flip
wire MP2.d {960 -300} {1080 -300} MN1.d
name {1020 -300}
wire [diode MN1 MN1.d 40] MN1.d

# aux pair with its mirror, diode on the inp side
nmos MA1 1460 -200 {da inp atail vssa} 6 0.5 "W=6 L=0.5: the main pair's current density\nat 3/8 of its tail, so Gaux/Gm holds over the code"
nmos MA2 1840 -200 {out inn atail vssa} 6 0.5 "same as MA1" -flip
nmos MN2 1650 -50 {atail sn vssa vssa} 1 1 "aux tail, same as MN1"
wire MA1.s {1480 -140} {1820 -140} MA2.s
wire MN2.d {1670 -140}
name {1540 -140}
wire MN1.g {1140 -50} {1140 20} {1580 20} {1580 -50} MN2.g
pmos MA3 1500 -420 {da da vdda vdda} 1 0.3 "W=1 L=0.3: the main mirror's density,\nits pole far above f0" -flip
pmos MA4 1800 -420 {out da vdda vdda} 1 0.3 "same as MA3"
wire MA3.g MA4.g
wire MA1.d [diode MA3]
name {1480 -300}
wire MA2.d MA4.d

# ports and supplies
wire MS1.g {0 -200}
port ipin {0 -200}
wire MS2.g {700 -200} {700 -110} {0 -110}
port ipin {0 -110}
wire MST.g {390 30} {0 30}
port ipin {0 30}
wire MA1.g {1400 -200} {1400 -110} {1100 -110}
port ipin {1100 -110}
wire MA2.g {1900 -200} {1900 -110} {2000 -110}
port ipin {2000 -110} right
wire {1820 -300} {2000 -300}
port opin {2000 -300} right
rail vdda -540 0 2000
rail vssa 100 0 2000
tap MS1.d -540
foreach device {MP1 MP2 MA3 MA4} {
    tap $device.s -540
}
foreach device {MST MN1 MN2} {
    tap $device.s 100
}

finish [outdir] taphase_aux \
    {{vdda inout} {vssa inout} {nbias in} {vagc in} {vmid in} {inp in} {inn in}} {{out out}} \
    {vdda vssa nbias vagc vmid inp inn out}
