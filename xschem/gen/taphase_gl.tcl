# taphase_gl schematic

source [file join [file dirname [info script]] schgen.tcl]
namespace import schgen::*

begin taphase_gl taphase_gl.tcl "gain limiter: multi-tanh doublet from a to vmid, current returned into a"

# doublet, a side outside and vmid side inside
nmos M1\[3:0\] 200 -150 {a a tail1 vssa} 1.5 0.5 "4:1 with M2: multi-tanh,\nabout 3x the range of a pair" \
    -note above
nmos M2 560 -150 {dv vmid tail1 vssa} 1.5 0.5 "1 unit, W=1.5 L=0.5" -flip -note above
nmos M4\[3:0\] 860 -150 {dv vmid tail2 vssa} 1.5 0.5 "4 units, mirror of M1" -note above
nmos M3 1220 -150 {a a tail2 vssa} 1.5 0.5 "1 unit, W=1.5 L=0.5" -flip -note above

# tails
nmos M5 360 20 {tail1 nbias vssa vssa} 1 1 "1 unit each: k about 0.17"
nmos M6 1020 20 {tail2 nbias vssa vssa} 1 1 "same as M5"
wire M1.s {220 -90} {540 -90} M2.s
wire M5.d [list [x M5.d] -90]
name {300 -90}
wire M4.s {880 -90} {1200 -90} M3.s
wire M6.d [list [x M6.d] -90]
name {960 -90}

# mirror from dv back into a
pmos M7 560 -400 {dv dv vdda vdda} 2 0.5 "L=0.5: returns the vmid-side\ncurrent into a" -flip
pmos M8 1180 -400 {a dv vdda vdda} 2 0.5 "same as M7"
wire M7.g M8.g
wire M2.d [diode M7]
wire M4.d {540 -230}
name {700 -230}
wire [diode M3] M8.d

# ports and supplies
wire {0 -290} [diode M1]
wire {1200 -290} {220 -290}
port iopin {0 -290}
wire M2.g M4.g
wire {710 -150} {710 -60} {0 -60}
port ipin {0 -60}
wire M5.g {320 100} {0 100}
wire M6.g {980 100} {320 100}
port ipin {0 100}
rail vdda -480 0 1280
rail vssa 160 0 1280
foreach device {M7 M8} {
    tap $device.s -480
}
foreach device {M5 M6} {
    tap $device.s 160
}

finish [outdir] taphase_gl \
    {{vdda inout} {vssa inout} {a inout} {vmid in} {nbias in}} {} \
    {vdda vssa a vmid nbias}
