# taphase_comp schematic

source [file join [file dirname [info script]] schgen.tcl]
set out [schgen::outdir]

schgen::begin taphase_comp taphase_comp.tcl "out is high when inp > inn"
schgen::ports 0 -900 {{iopin vdda} {iopin vssa} {ipin inp} {ipin inn} {ipin bias} {opin out}}

# first stage
set x 300
set y -250
schgen::mos p M3 $x $y d1 d1 vdda vdda 2 1 "L=1: load mismatch, offset"
schgen::mos p M4 [expr {$x + 400}] $y o1 d1 vdda vdda 2 1 "same as M3"
schgen::mos n M1 $x [expr {$y + 250}] d1 inn tail vssa 2 1 "W=2 L=1: offset vs. input capacitance"
schgen::mos n M2 [expr {$x + 400}] [expr {$y + 250}] o1 inp tail vssa 2 1 "same as M1"
schgen::mos n MT [expr {$x + 200}] [expr {$y + 500}] tail bias vssa vssa 8 1 \
    "W=8 L=1: 2 x bias_comp, 20 uA tail"

# second stage
schgen::mos p M5 [expr {$x + 800}] $y o2 o1 vdda vdda 0.5 0.5 \
    "W=0.5 L=0.5: small o1 load, trip for equal edge delays"
schgen::mos n M6 [expr {$x + 800}] [expr {$y + 500}] o2 bias vssa vssa 2 1 "W=2 L=1: 5 uA load"

# output buffer
schgen::stdcell buf_2 x1 [expr {$x + 1200}] [expr {$y + 250}] {{-40 0 o2} {40 0 out}} vdda vssa \
    "buf_2: rail-to-rail edges into a flop clock"
schgen::wire_cap cw_out [expr {$x + 1500}] [expr {$y + 300}] out vssa 10f

schgen::write $out/taphase_comp.sch
schgen::symbol $out/taphase_comp.sym \
    {{vdda inout} {vssa inout} {inp in} {inn in} {bias in}} {{out out}} \
    {vdda vssa inp inn bias out}
