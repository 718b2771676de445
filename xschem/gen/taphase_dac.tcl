# taphase_dac schematic

source [file join [file dirname [info script]] schgen.tcl]
namespace import schgen::*

# PMOS current unit and NMOS reference unit
set unit_w 0.42
set unit_l 12
set nunit_w 8
set nunit_l 4
set ref_units 28
set base_units 74

# Rows, top to bottom
set vdd_y -1000
set pmos_y -850
set switch_y -650
set nbias_y -560
set nmos_y -300
set vss_y 0

# Current cell columns
set first_cell 2800
set pitch 650

begin taphase_dac taphase_dac.tcl "I(nbias) = iref * ($base_units + code) / [expr {4 * $ref_units}]"

# code inverters, one pair per bit
foreach {x name drain gate} {200 1 cb code 500 2 cp cb} {
    pmos MIP$name\[6:0\] [expr {$x - 20}] -450 [list $drain\[6:0\] $gate\[6:0\] vdda vdda] 0.42 0.15 \
        "minimum: static switch drive"
    nmos MIN$name\[6:0\] [expr {$x - 20}] $nmos_y [list $drain\[6:0\] $gate\[6:0\] vssa vssa] 0.42 0.15 \
        "minimum: static switch drive"
    wire MIP$name.d MIN$name.d
    wire MIP$name.g [list [expr {$x - 60}] -450] [list [expr {$x - 60}] $nmos_y] MIN$name.g
}
wire {140 -375} {0 -375}
port ipin {0 -375}
wire {200 -375} {440 -375}
name {320 -375}
name {500 -400}

# iref input diode and its copies
nmos MNI\[3:0\] 880 $nmos_y {iref iref vssa vssa} $nunit_w $nunit_l \
    "4 units: iref input diode,\nL=4: low CLM error"
nmos MNB 1180 $nmos_y {pg iref vssa vssa} $nunit_w $nunit_l "1 unit: iref/4 into\nthe PMOS unit diode"
nmos MNA\[1:0\] 1480 $nmos_y {pa iref vssa vssa} $nunit_w $nunit_l "2 units: iref/2 into\nthe copy diode"
wire [diode MNI] {900 -520} {0 -520}
port ipin {0 -520}
wire_cap cw_iref 760 -490 {iref vssa} 20f
gates -210 MNI.g MNB.g MNA.g

# PMOS unit diode and the fixed copies for the comparator and sensor tails
pmos MPR\[[expr {$ref_units - 1}]:0\] 1180 $pmos_y {pg pg vdda vdda} $unit_w $unit_l \
    "$ref_units units of the array cell:\nLSB = iref/[expr {4 * $ref_units}]"
pmos MPA 1480 $pmos_y {pa pa vdda vdda} 16 2 "L=2: copy accuracy,\niref/2"
pmos MPC\[1:0\] 1780 $pmos_y {bias_comp pa vdda vdda} 16 2 "2 x MPA: iref\ninto bias_comp"
pmos MPS\[1:0\] 2080 $pmos_y {sbias pa vdda vdda} 16 2 "2 x MPA: iref\ninto sbias"
nmos MNC 1780 $nmos_y {bias_comp bias_comp vssa vssa} 4 1 "W=4 L=1: same geometry\nas the comparator tail"
nmos MNS\[8:0\] 2080 $nmos_y {sbias sbias vssa vssa} 1 1 "9 units W=1 L=1: sensor\ntail is 9 such units"
wire MNB.d [diode MPR]
wire MNA.d [diode MPA]
wire MPC.d [diode MNC]
wire MPS.d [diode MNS]
gates -900 MPA.g MPC.g MPS.g
name {1200 -600}
name {1500 -600}
wire {1800 -600} {2400 -600}
port opin {2400 -600} right
wire_cap cw_bias_comp 2000 -570 {bias_comp vssa} 30f
wire {2100 -550} {2400 -550}
port opin {2400 -550} right
wire_cap cw_sbias 2300 -520 {sbias vssa} 50f

# Current cells, each steered by a switch pair to nbias or to vssa; the switches carry about
# 8 units per um of width
set switch_w {1 1 1 1 2 4 8}
for {set bit 0} {$bit < 7} {incr bit} {
    set lead [expr {$first_cell + $pitch * $bit}]
    set units [expr {1 << $bit}]
    set cells [expr {$units > 1 ? "MC$bit\[[expr {$units - 1}]:0\]" : "MC$bit"}]
    set note [expr {$units > 1 ? "bit $bit: $units units" : "bit 0: 1 unit"}]
    pmos $cells [expr {$lead - 20}] $pmos_y [list x$bit pg vdda vdda] $unit_w $unit_l "$note,\nL=12: matching"
    set w [lindex $switch_w $bit]
    set note [expr {$bit > 2 ? "W=$w: on-switch at\nabout 8 units/um" : "W=1: smallest\nswitch used"}]
    pmos MSO$bit [expr {$lead - 160}] $switch_y [list nbias cb\[$bit\] x$bit vdda] $w 0.15 $note -note above
    pmos MSD$bit [expr {$lead + 160}] $switch_y [list vssa cp\[$bit\] x$bit vdda] $w 0.15 \
        "dump,\nsame as MSO$bit" -flip -note above
    wire MC$bit.d [list $lead -740] [list [expr {$lead - 140}] -740] MSO$bit.s
    wire [list $lead -740] [list [expr {$lead + 140}] -740] MSD$bit.s
    name [list $lead -780]
    wire MSO$bit.d [list [expr {$lead - 140}] $nbias_y]
    stub MSO$bit.g -40
    stub MSD$bit.g 40
    tap MSD$bit.d $vss_y
}

# base current, always steered to nbias
set lead [expr {$first_cell + $pitch * 7}]
pmos MCB\[[expr {$base_units - 1}]:0\] [expr {$lead - 20}] $pmos_y {xb pg vdda vdda} $unit_w $unit_l \
    "base: $base_units units,\nL=12: matching"
pmos MSB [expr {$lead - 160}] $switch_y {nbias vssa xb vdda} 9 0.15 \
    "W=9: always on, same\ndensity as the bit switches" -note above
wire MCB.d [list $lead -740] [list [expr {$lead - 140}] -740] MSB.s
name [list $lead -780]
wire MSB.d [list [expr {$lead - 140}] $nbias_y]
stub MSB.g -40
gates -920 MPR.g MC0.g MC1.g MC2.g MC3.g MC4.g MC5.g MC6.g MCB.g

# nbias output diode
set lead [expr {$first_cell + $pitch * 8}]
set right [expr {$lead + 400}]
nmos MNO\[8:0\] [expr {$lead - 20}] $nmos_y {nbias nbias vssa vssa} 1 1 \
    "9 units W=1 L=1: core tails\nare 8 and 1 such units"
wire [list [expr {$first_cell - 140}] $nbias_y] [list $right $nbias_y]
wire [list $lead $nbias_y] [diode MNO]
wire_cap cw_nbias [expr {$lead + 200}] [expr {$nbias_y + 30}] {nbias vssa} 100f
port opin [list $right $nbias_y] right

# supplies
rail vdda $vdd_y 0 $right
rail vssa $vss_y 0 $right
foreach device {MIP1 MIP2 MPR MPA MPC MPS MC0 MC1 MC2 MC3 MC4 MC5 MC6 MCB} {
    tap $device.s $vdd_y
}
foreach pin {
    MIN1.s MIN2.s MNI.s MNB.s MNA.s MNC.s MNS.s MNO.s cw_iref.m cw_bias_comp.m cw_sbias.m cw_nbias.m
} {
    tap $pin $vss_y
}

finish [outdir] taphase_dac \
    {{vdda inout} {vssa inout} {iref in} {code[6:0] in}} \
    {{nbias out} {bias_comp out} {sbias out}} \
    {vdda vssa iref code[6:0] nbias bias_comp sbias}
