# taphase_vmid schematic

source [file join [file dirname [info script]] schgen.tcl]
set out [schgen::outdir]

# divider segment lengths, res_high_po_0p69
set long_l 170.9
set short_l 18.0

schgen::begin taphase_vmid taphase_vmid.tcl "vmid = vdda / 2, vkick = vmid + vdda * 9k / 180k"
set legs {b0 b1 b2 s0 s1 s2 s3 s4 s5}
set ports {{iopin vdda} {iopin vssa} {opin vmid} {opin vkick}}
foreach net $legs {
    lappend ports [list iopin $net]
}
schgen::ports 0 -900 $ports

# divider, the top and bottom halves hold the same long and short segment
set x 400
set y -400
schgen::res RT $x $y vdda vkick vssa $long_l res_high_po_0p69 "81k: same segment as RB"
schgen::res RK $x [expr {$y + 200}] vkick vmid vssa $short_l res_high_po_0p69 \
    "9k: sets the 90 mV kick offset, same as RJ"
schgen::res RJ $x [expr {$y + 400}] vmid nb vssa $short_l res_high_po_0p69 "9k: balances RK"
schgen::res RB $x [expr {$y + 600}] nb vssa vssa $long_l res_high_po_0p69 \
    "81k: 0p69 for divider matching"

# decoupling
schgen::mim CM1 [expr {$x + 400}] [expr {$y + 300}] vmid vssa 30 30 "1.8 pF vmid decoupling"
schgen::mim CM2 [expr {$x + 700}] [expr {$y + 300}] vmid vssa 30 30 "1.8 pF vmid decoupling"
schgen::mim CK [expr {$x + 1000}] $y vkick vssa 30 30 "1.8 pF vkick decoupling"
schgen::wire_cap cw_vmid [expr {$x + 1000}] [expr {$y + 300}] vmid vssa 30f

# bias legs
set index 0
foreach net $legs {
    set note [expr {$index == 0 ? "150k leg, narrow for area" : "same as RL0"}]
    schgen::res RL$index [expr {$x + 1400 + 250 * $index}] [expr {$y + 300}] vmid $net vssa 150 \
        res_high_po_0p35 $note
    incr index
}

set left {{vdda inout} {vssa inout} {b0 inout} {b1 inout} {b2 inout}}
set right {{vmid out} {vkick out}}
foreach net [lrange $legs 3 end] {
    lappend right [list $net inout]
}
schgen::write $out/taphase_vmid.sch
schgen::symbol $out/taphase_vmid.sym $left $right [concat {vdda vssa vmid vkick} $legs]
