# taphase_comp schematic

source [file join [file dirname [info script]] schgen.tcl]
namespace import schgen::*

begin taphase_comp taphase_comp.tcl "out is high when inp > inn"

# input pair over its tail
nmos M1 260 -200 {d1 inn tail vssa} 2 1 "W=2 L=1: offset vs. input capacitance"
nmos M2 640 -200 {o1 inp tail vssa} 2 1 "same as M1" -flip
nmos MT 430 -50 {tail bias vssa vssa} 8 1 "W=8 L=1: 2 x bias_comp, 20 uA tail"
wire M1.s {280 -140} {620 -140} M2.s
wire MT.d {450 -140}
name {340 -140}

# mirror load
pmos M3 300 -400 {d1 d1 vdda vdda} 2 1 "L=1: load mismatch, offset" -flip
pmos M4 600 -400 {o1 d1 vdda vdda} 2 1 "same as M3"
wire M3.g M4.g
wire M1.d [diode M3]
name {280 -300}
wire M2.d M4.d

# second stage and output buffer
pmos M5 880 -400 {o2 o1 vdda vdda} 0.5 0.5 "W=0.5 L=0.5: small o1 load,\ntrip for equal edge delays"
nmos M6 880 -50 {o2 bias vssa vssa} 2 1 "W=2 L=1: 5 uA load"
wire {620 -300} {800 -300} M5.g
name {700 -300}
wire M5.d M6.d
buffer buf_2 x1 1040 -220 {o2 out} vdda vssa "buf_2: rail-to-rail edges\ninto a flop clock"
wire {900 -220} x1.a
name {950 -220}
wire_cap cw_out 1200 -190 {out vssa} 10f

# ports and supplies
wire M1.g {0 -200}
port ipin {0 -200}
wire M2.g {700 -200} {700 -110} {0 -110}
port ipin {0 -110}
wire MT.g {0 -50}
wire M6.g {860 0} {390 0} {390 -50}
port ipin {0 -50}
wire x1.x {1300 -220}
port opin {1300 -220} right
rail vdda -500 0 1300
rail vssa 60 0 1300
foreach device {M3 M4 M5} {
    tap $device.s -500
}
foreach device {MT M6 cw_out} pin {s s m} {
    tap $device.$pin 60
}

finish [outdir] taphase_comp \
    {{vdda inout} {vssa inout} {inp in} {inn in} {bias in}} {{out out}} \
    {vdda vssa inp inn bias out}
