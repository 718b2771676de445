# taphase_dac schematic

source [file join [file dirname [info script]] schgen.tcl]
set out [schgen::outdir]

# PMOS current unit and NMOS reference unit
set unit_w 0.42
set unit_l 12
set nunit_w 8
set nunit_l 4
set ref_units 28
set base_units 74

schgen::begin taphase_dac taphase_dac.tcl "I(nbias) = iref * ($base_units + code) / [expr {4 * $ref_units}]"
schgen::ports 0 -900 {
    {iopin vdda} {iopin vssa} {ipin iref} {ipin code[6:0]}
    {opin nbias} {opin bias_comp} {opin sbias}
}

# iref input diode and its copies
set x 100
set y -400
schgen::mos n MNI\[3:0\] $x $y iref iref vssa vssa $nunit_w $nunit_l \
    "4 units: iref input diode, L=4: low CLM error"
schgen::mos n MNB [expr {$x + 400}] $y pg iref vssa vssa $nunit_w $nunit_l \
    "1 unit: iref/4 into the PMOS unit diode"
schgen::mos n MNA\[1:0\] [expr {$x + 800}] $y pa iref vssa vssa $nunit_w $nunit_l \
    "2 units: iref/2 into the copy diode"
schgen::wire_cap cw_iref [expr {$x - 200}] $y iref vssa 20f

# PMOS unit diode
schgen::mos p MPR\[[expr {$ref_units - 1}]:0\] [expr {$x + 400}] [expr {$y - 300}] pg pg vdda vdda \
    $unit_w $unit_l "$ref_units units of the array cell: LSB = iref/[expr {4 * $ref_units}]"

# fixed copies for the comparator and sensor tails
schgen::mos p MPA [expr {$x + 800}] [expr {$y - 300}] pa pa vdda vdda 16 2 "L=2: copy accuracy, iref/2"
schgen::mos p MPC\[1:0\] [expr {$x + 1200}] [expr {$y - 300}] bias_comp pa vdda vdda 16 2 \
    "2 x MPA: iref into bias_comp"
schgen::mos p MPS\[1:0\] [expr {$x + 1600}] [expr {$y - 300}] sbias pa vdda vdda 16 2 \
    "2 x MPA: iref into sbias"
schgen::mos n MNC [expr {$x + 1200}] $y bias_comp bias_comp vssa vssa 4 1 \
    "W=4 L=1: same geometry as the comparator tail"
schgen::mos n MNS\[8:0\] [expr {$x + 1600}] $y sbias sbias vssa vssa 1 1 \
    "9 units W=1 L=1: sensor tail is 9 such units"
schgen::wire_cap cw_bias_comp [expr {$x + 1400}] [expr {$y + 250}] bias_comp vssa 30f
schgen::wire_cap cw_sbias [expr {$x + 1800}] [expr {$y + 250}] sbias vssa 50f

# code inverters, one pair per bit
set x 100
set y 200
foreach {kind name drain gate rail column} {
    p MIP1 cb code vdda 0  n MIN1 cb code vssa 0
    p MIP2 cp cb vdda 1  n MIN2 cp cb vssa 1
} {
    set cy [expr {$kind eq "p" ? $y : $y + 200}]
    schgen::mos $kind $name\[6:0\] [expr {$x + 400 * $column}] $cy $drain\[6:0\] $gate\[6:0\] \
        $rail $rail 0.42 0.15 "minimum: static switch drive"
}

# current cells and steering pairs, about 8 units per um of switch width
set x0 1000
set y0 700
set switch_w {1 1 1 1 2 4 8}
for {set bit 0} {$bit < 7} {incr bit} {
    set x [expr {$x0 + 450 * $bit}]
    set units [expr {1 << $bit}]
    set cells [expr {$units > 1 ? "MC$bit\[[expr {$units - 1}]:0\]" : "MC$bit"}]
    set note [expr {$units > 1 ? "bit $bit: $units units" : "bit 0: 1 unit"}]
    schgen::mos p $cells $x $y0 x$bit pg vdda vdda $unit_w $unit_l "$note, L=12: matching"
    set w [lindex $switch_w $bit]
    set note [expr {$bit > 2 ? "W=$w: on-switch at about 8 units/um" : "W=1: smallest switch used"}]
    schgen::mos p MSO$bit [expr {$x - 100}] [expr {$y0 + 250}] nbias cb\[$bit\] x$bit vdda $w 0.15 $note
    schgen::mos p MSD$bit [expr {$x + 100}] [expr {$y0 + 250}] vssa cp\[$bit\] x$bit vdda $w 0.15 \
        "dump, same as MSO$bit"
}

# base current, always steered to nbias
set x [expr {$x0 + 450 * 7}]
schgen::mos p MCB\[[expr {$base_units - 1}]:0\] $x $y0 xb pg vdda vdda $unit_w $unit_l \
    "base: $base_units units, L=12: matching"
schgen::mos p MSB $x [expr {$y0 + 250}] nbias vssa xb vdda 9 0.15 \
    "W=9: always on, same density as the bit switches"

# nbias output diode
set x [expr {$x0 + 450 * 8 + 100}]
set y [expr {$y0 + 550}]
schgen::mos n MNO\[8:0\] $x $y nbias nbias vssa vssa 1 1 \
    "9 units W=1 L=1: core tails are 8 and 1 such units"
schgen::wire_cap cw_nbias [expr {$x + 250}] $y nbias vssa 100f

schgen::write $out/taphase_dac.sch
schgen::symbol $out/taphase_dac.sym \
    {{vdda inout} {vssa inout} {iref in} {code[6:0] in}} \
    {{nbias out} {bias_comp out} {sbias out}} \
    {vdda vssa iref code[6:0] nbias bias_comp sbias}
