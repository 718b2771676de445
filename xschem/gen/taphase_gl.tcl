# taphase_gl schematic

source [file join [file dirname [info script]] schgen.tcl]
set out [schgen::outdir]

schgen::begin taphase_gl taphase_gl.tcl "gain limiter: multi-tanh doublet from a to vmid, current returned into a"
schgen::ports 0 -900 {{iopin vdda} {iopin vssa} {iopin a} {ipin vmid} {ipin nbias}}

# mirror from dv back into a
set x 500
set y -500
schgen::mos p M7 $x $y dv dv vdda vdda 2 0.5 "L=0.5: returns the vmid-side current into a"
schgen::mos p M8 [expr {$x + 450}] $y a dv vdda vdda 2 0.5 "same as M7"

# multi-tanh doublet
set y -200
schgen::mos n M1\[3:0\] $x $y a a tail1 vssa 1.5 0.5 \
    "4:1 units cross-connected: multi-tanh, linear range about 3x a pair"
schgen::mos n M2 [expr {$x + 450}] $y dv vmid tail1 vssa 1.5 0.5 "1 unit, W=1.5 L=0.5"
schgen::mos n M3 [expr {$x + 900}] $y a a tail2 vssa 1.5 0.5 "1 unit, W=1.5 L=0.5"
schgen::mos n M4\[3:0\] [expr {$x + 1350}] $y dv vmid tail2 vssa 1.5 0.5 "4 units, mirror of M1"

# tails
set y 100
schgen::mos n M5 [expr {$x + 225}] $y tail1 nbias vssa vssa 1 1 "1 unit each: k about 0.17"
schgen::mos n M6 [expr {$x + 1125}] $y tail2 nbias vssa vssa 1 1 "same as M5"

schgen::write $out/taphase_gl.sch
schgen::symbol $out/taphase_gl.sym \
    {{vdda inout} {vssa inout} {a inout} {vmid in} {nbias in}} {} \
    {vdda vssa a vmid nbias}
