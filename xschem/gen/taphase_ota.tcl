# taphase_ota schematic

source [file join [file dirname [info script]] schgen.tcl]
set out [schgen::outdir]

schgen::begin taphase_ota taphase_ota.tcl "ring OTA stage with current copies and sensor outputs"
schgen::ports 0 -900 {
    {iopin vdda} {iopin vssa} {ipin inp} {ipin inn} {ipin nbias} {ipin sbias}
    {opin o_fb} {opin o_next} {opin o_sp} {opin o_sn}
}

# main pair and tail
set x 500
set y -500
schgen::mos n M1 $x $y d1 inp tail vssa 16 0.5 "W=16 L=0.5: weak inversion, gm/I follows 1/T"
schgen::mos n M2 [expr {$x + 450}] $y d2 inn tail vssa 16 0.5 "same as M1"
schgen::mos n M3\[7:0\] [expr {$x + 225}] [expr {$y + 250}] tail nbias vssa vssa 1 1 \
    "8 units of the nbias diode"

# ring mirrors, PMOS side
set y -1000
set column 0
foreach {name d g} {M4 d1 d1 M5 o_fb d1 M6 n1 d1 M7 d2 d2 M8 o_next d2 M9 n2 d2} {
    set note [expr {$column == 0 ? "L=0.3: short, for a fast mirror pole" : "same as M4"}]
    schgen::mos p $name [expr {$x + 450 * $column}] $y $d $g vdda vdda 2 0.3 $note
    incr column
}

# ring mirrors, NMOS side
set y -750
set column 2
foreach {name d g} {M10 n1 n1 M11 o_next n1 M12 n2 n2 M13 o_fb n2} {
    set note [expr {$column == 2 ? "L=0.3: short, for a fast mirror pole" : "same as M10"}]
    schgen::mos n $name [expr {$x + 450 * ($column + 1)}] $y $d $g vssa vssa 1 0.3 $note
    incr column
}

# estimated wire loads, equal on both sides
set row 0
foreach net {d1 d2 n1 n2} {
    schgen::wire_cap cw_$net 3400 [expr {-500 + 150 * $row}] $net vssa 5f
    incr row
}

# sensor pair and tail
set y 100
schgen::mos n M14 $x $y e1 inp stail vssa 20 0.5 "W=20: code-independent tail from sbias"
schgen::mos n M15 [expr {$x + 450}] $y e2 inn stail vssa 20 0.5 "same as M14"
schgen::mos n M16\[7:0\] [expr {$x + 225}] [expr {$y + 250}] stail sbias vssa vssa 1 1 \
    "8 of the 9 sbias units: about 20 uA peak"

# A row of cascoded mirror devices: each entry names the mirror, its cascode, the node between them,
# the mirror gate, the cascode drain, the number of units, and the two size notes. PMOS mirrors sit
# over their cascodes, NMOS mirrors under them. Mirror L=1, cascode L=0.5, width w per unit.
proc cascoded_row {type x y w entries} {
    set rail [expr {$type eq "p" ? "vdda" : "vssa"}]
    set vc [expr {$type eq "p" ? "vcp" : "vcn"}]
    set column 0
    foreach {mirror cascode mid gate drain units mnote cnote} $entries {
        if {$units > 1} {
            set mirror "$mirror\[[expr {$units - 1}]:0\]"
            set cascode "$cascode\[[expr {$units - 1}]:0\]"
        }
        set cx [expr {$x + 450 * $column}]
        if {$type eq "p"} {
            schgen::mos p $mirror $cx $y $mid $gate $rail $rail $w 1 $mnote
            schgen::mos p $cascode $cx [expr {$y + 250}] $drain $vc $mid $rail $w 0.5 $cnote
        } else {
            schgen::mos n $cascode $cx $y $drain $vc $mid $rail $w 0.5 $cnote
            schgen::mos n $mirror $cx [expr {$y + 250}] $mid $gate $rail $rail $w 1 $mnote
        }
        incr column
    }
}

# sensor PMOS mirrors
cascoded_row p $x 700 4 {
    M17 M18 h1 e1 e1   1 "W=4 L=1 unit: sensor diode"             "L=0.5: wide-swing cascode"
    M19 M20 h2 e2 e2   1 "same as M17"                            "same as M18"
    M21 M22 h3 e1 o_sp 4 "W=4 L=1 units, gain 4 by four units"    "4 units, same as M18"
    M23 M24 h4 e2 o_sn 4 "W=4 L=1 units, gain 4 by four units"    "4 units, same as M18"
    M25 M26 h5 e1 f1   1 "W=4 L=1 unit, gain 1 into the NMOS mirror" "same as M18"
    M27 M28 h6 e2 f2   1 "W=4 L=1 unit, gain 1 into the NMOS mirror" "same as M18"
}

# sensor NMOS mirrors
cascoded_row n $x 1450 2 {
    M29 M30 g1 f1 f1   1 "W=2 L=1 unit: diode of the f copy"      "L=0.5: wide-swing cascode"
    M31 M32 g2 f2 f2   1 "same as M29"                            "same as M30"
    M33 M34 g3 f1 o_sn 4 "W=2 L=1 units, gain 4 by four units"    "4 units, same as M30"
    M35 M36 g4 f2 o_sp 4 "W=2 L=1 units, gain 4 by four units"    "4 units, same as M30"
}

# cascode bias
set x 2400
set y 1450
schgen::mos p M38 $x $y vcp vcp vdda vdda 1 5 "L=5: vcp near 0.4 V"
schgen::mos n M37 $x [expr {$y + 250}] vcp sbias vssa vssa 1 1 "1 unit of the sbias diode"
schgen::mos p M39 [expr {$x + 450}] $y vcn vcp vdda vdda 1 5 "same as M38"
schgen::mos n M40 [expr {$x + 450}] [expr {$y + 250}] vcn vcn vssa vssa 0.42 6 \
    "W=0.42 L=6: vcn near 0.9 V"

schgen::write $out/taphase_ota.sch
schgen::symbol $out/taphase_ota.sym \
    {{vdda inout} {vssa inout} {inp in} {inn in} {nbias in} {sbias in}} \
    {{o_fb out} {o_next out} {o_sp out} {o_sn out}} \
    {vdda vssa inp inn nbias sbias o_fb o_next o_sp o_sn}
