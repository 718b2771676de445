# taphase_vmid schematic

source [file join [file dirname [info script]] schgen.tcl]
namespace import schgen::*

# divider segment lengths, res_high_po_0p69
set long_l 170.9
set short_l 18.0
set legs {b0 b1 b2 s0 s1 s2 s3 s4 s5}

begin taphase_vmid taphase_vmid.tcl "vmid = vpin = vdda / 2, vkick = vmid + vdda * 9k / 180k, vreturn for the iout_n legs"

# divider, the top and bottom halves hold the same long and short segment
res RT 400 -420 {vdda vkick vssa} $long_l res_high_po_0p69 "81k: same segment as RB"
res RK 400 -300 {vkick vmid vssa} $short_l res_high_po_0p69 "9k: sets the 90 mV kick offset,\nsame as RJ"
res RJ 400 -180 {vmid nb vssa} $short_l res_high_po_0p69 "9k: balances RK"
res RB 400 -60 {nb vssa vssa} $long_l res_high_po_0p69 "81k: 0p69 for divider matching"
wire RT.m RK.p
wire RK.m RJ.p
wire RJ.m RB.p
name {400 -120}

# decoupling
mim CK 200 -100 {vkick vssa} 30 30 "1.8 pF vkick\ndecoupling"
wire CK.p {200 -360} {400 -360}
set x 640
foreach cap {CM1 CM2} {
    mim $cap $x -100 {vmid vssa} 30 30 "1.8 pF vmid\ndecoupling"
    incr x 200
}
wire_cap cw_vmid $x -100 {vmid vssa} 30f
foreach cap {CM1 CM2 cw_vmid} {
    wire $cap.p [list [x $cap.p] -240]
}

# pin reference: its own divider, so the pin and replica DC never moves the ring's vmid
# Its source resistance is half that of the vmid divider, because the common DC of the iout_p pins
# flows through their legs into vpin and moves every pin with it.
res RPT -400 -420 {vdda vpin vssa} [expr {($long_l + $short_l) / 2}] res_high_po_0p69 \
    "45k: half of RT + RK,\nfor a 22k source"
res RPB -400 -60 {vpin vssa vssa} [expr {($long_l + $short_l) / 2}] res_high_po_0p69 "45k: same as RPT"
wire RPT.m {-400 -240} RPB.p
set x -600
foreach cap {CP1 CP2} {
    mim $cap $x -100 {vpin vssa} 30 30 "1.8 pF vpin\ndecoupling"
    wire $cap.p [list $x -240] {-400 -240}
    incr x -200
}
label {-400 -240} right

# complement return divider
# The complements sit at the receiver's 0.9 V virtual ground, so their legs carry
# (vdda / 2 - 0.9 V) / 150k each. Return them to a divider of their own to keep that off vpin.
res RRT -1100 -420 {vdda vreturn vssa} [expr {$long_l + $short_l}] res_high_po_0p69 \
    "90k: same as RT + RK;\nthe iout_n legs only"
res RRB -1100 -60 {vreturn vssa vssa} [expr {$long_l + $short_l}] res_high_po_0p69 "90k: same as RRT"
wire RRT.m {-1100 -240} RRB.p
label {-1100 -240} right

# bias legs, each stepping down to its pin on the right: b legs on vmid, iout_p legs on vpin,
# iout_n legs on vreturn
set index 0
foreach net $legs {
    set leg RL$index
    set x [expr {1240 + 200 * $index}]
    set y [expr {-60 + 40 * ([llength $legs] - 1 - $index)}]
    set note [expr {$index == 0 ? "150k leg, narrow\nfor area" : "same as RL0"}]
    set top [lindex {vmid vpin vreturn} [expr {$index / 3}]]
    set center [expr {$index < 6 ? -150 : -110}]
    res $leg $x $center [list $top $net vssa] 150 res_high_po_0p35 $note
    wire $leg.p [list $x [dict get {vmid -240 vpin -200 vreturn -160} $top]]
    wire $leg.m [list $x $y] [list 3000 $y]
    port iopin [list 3000 $y] right
    incr index
}
wire {2440 -160} {2840 -160}
label {2840 -160} right

# ports and supplies
wire {400 -240} {3000 -240}
port opin {3000 -240} right
wire {1840 -200} {3000 -200}
port opin {3000 -200} right
wire {400 -360} {3000 -360}
port opin {3000 -360} right
rail vdda -520 -1300 3000
rail vssa 340 -1300 3000
tap RT.p -520
tap RPT.p -520
tap RRT.p -520
foreach pin {RB.m RPB.m RRB.m CK.m CM1.m CM2.m CP1.m CP2.m cw_vmid.m} {
    tap $pin 340
}

set right {{vmid out} {vpin out} {vkick out}}
foreach net [lrange $legs 3 end] {
    lappend right [list $net inout]
}
finish [outdir] taphase_vmid \
    {{vdda inout} {vssa inout} {b0 inout} {b1 inout} {b2 inout}} $right \
    [concat {vdda vssa vmid vpin vkick} $legs]
