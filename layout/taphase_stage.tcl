# taphase stage layout

set cell_name taphase_stage
set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# Ports in the order of the schematic's subcircuit
set ports {vdda vssa a b nbias sbias o_next o_sp o_sn vmid inn o_rep e1 e2 vagc}

# Devices: type, unit width and length, drain, gate, source
# A split device (M1, M2, M14, M15, MS1, MS2, MA1, MA2) lists the width of one of its units.
set devices {
    ota_M1   {nfet 8    0.5  d1     a      tail}
    ota_M2   {nfet 8    0.5  d2     inn    tail}
    ota_M3   {nfet 1    1    tail   nbias  vssa}
    ota_M4   {pfet 2    0.3  d1     d1     vdda}
    ota_M5   {pfet 2    0.3  b      d1     vdda}
    ota_M6   {pfet 2    0.3  n1     d1     vdda}
    ota_M7   {pfet 2    0.3  d2     d2     vdda}
    ota_M8   {pfet 2    0.3  o_next d2     vdda}
    ota_M9   {pfet 2    0.3  n2     d2     vdda}
    ota_M10  {nfet 1    0.3  n1     n1     vssa}
    ota_M11  {nfet 1    0.3  o_next n1     vssa}
    ota_M12  {nfet 1    0.3  n2     n2     vssa}
    ota_M13  {nfet 1    0.3  b      n2     vssa}
    ota_M14  {nfet 10   0.5  e1     a      stail}
    ota_M15  {nfet 10   0.5  e2     inn    stail}
    ota_M16  {nfet 1    1    stail  sbias  vssa}
    ota_M17  {pfet 4    1    h1     e1     vdda}
    ota_M18  {pfet 4    0.5  e1     vcp    h1}
    ota_M19  {pfet 4    1    h2     e2     vdda}
    ota_M20  {pfet 4    0.5  e2     vcp    h2}
    ota_M21  {pfet 4    1    h3     e1     vdda}
    ota_M22  {pfet 4    0.5  o_sp   vcp    h3}
    ota_M23  {pfet 4    1    h4     e2     vdda}
    ota_M24  {pfet 4    0.5  o_sn   vcp    h4}
    ota_M25  {pfet 4    1    h5     e1     vdda}
    ota_M26  {pfet 4    0.5  f1     vcp    h5}
    ota_M27  {pfet 4    1    h6     e2     vdda}
    ota_M28  {pfet 4    0.5  f2     vcp    h6}
    ota_M29  {nfet 2    1    g1     f1     vssa}
    ota_M30  {nfet 2    0.5  f1     vcn    g1}
    ota_M31  {nfet 2    1    g2     f2     vssa}
    ota_M32  {nfet 2    0.5  f2     vcn    g2}
    ota_M33  {nfet 2    1    g3     f1     vssa}
    ota_M34  {nfet 2    0.5  o_sn   vcn    g3}
    ota_M35  {nfet 2    1    g4     f2     vssa}
    ota_M36  {nfet 2    0.5  o_sp   vcn    g4}
    ota_M37  {nfet 1    1    vcp    sbias  vssa}
    ota_M38  {pfet 1    5    vcp    vcp    vdda}
    ota_M39  {pfet 1    5    vcn    vcp    vdda}
    ota_M40  {nfet 0.42 6    vcn    vcn    vssa}
    ota_M41  {pfet 4    1    h7     e1     vdda}
    ota_M42  {pfet 4    0.5  o_rep  vcp    h7}
    ota_M43  {nfet 2    1    g5     f2     vssa}
    ota_M44  {nfet 2    0.5  o_rep  vcn    g5}
    gl_M1    {nfet 1.5  0.5  a      a      tail1}
    gl_M2    {nfet 1.5  0.5  dv     vmid   tail1}
    gl_M3    {nfet 1.5  0.5  a      a      tail2}
    gl_M4    {nfet 1.5  0.5  dv     vmid   tail2}
    gl_M5    {nfet 1    1    tail1  nbias  vssa}
    gl_M6    {nfet 1    1    tail2  nbias  vssa}
    gl_M7    {pfet 2    0.5  dv     dv     vdda}
    gl_M8    {pfet 2    0.5  a      dv     vdda}
    aux_MS1  {nfet 3    0.5  vdda   vagc   cs}
    aux_MS2  {nfet 3    0.5  sp     vmid   cs}
    aux_MST  {nfet 1    1    cs     nbias  vssa}
    aux_MP1  {pfet 2    1    sp     sp     vdda}
    aux_MP2  {pfet 2    1    sn     sp     vdda}
    aux_MN1  {nfet 1    1    sn     sn     vssa}
    aux_MN2  {nfet 1    1    atail  sn     vssa}
    aux_MA1  {nfet 3    0.5  da     a      atail}
    aux_MA2  {nfet 3    0.5  o_next b      atail}
    aux_MA3  {pfet 1    0.3  da     da     vdda}
    aux_MA4  {pfet 1    0.3  o_next da     vdda}
}

# Rows from the bottom up, one unit for each name. Every row gets a dummy at both ends, and the rows
# of one type must follow each other. The halves of the fast sink flank the main pair in one band
# below the well edge, under the fast mirror, so that d1, d2, n1 and n2 only cross that edge. M40
# sits beside M37 in the bias row to keep the fast sink short. The aux's steering and aux pairs flank
# the sensor pair, which shares their a input, over their tails, which are flipped so that cs and
# atail face the pairs' sources.
set rows {
    tails           nfet {gl_M5 ota_M3 ota_M16 ota_M3 ota_M16 ota_M3 ota_M16 ota_M3 ota_M16 gl_M6}
    tails_bias      nfet {ota_M16 ota_M3 ota_M16 ota_M3 ota_M37 ota_M40 ota_M3 ota_M16 ota_M3 ota_M16}
    tails_sensor    nfet {ota_M16 ota_M16 ota_M16 ota_M16 ota_M16 ota_M16 ota_M16 ota_M16}
    sink            nfet {ota_M33 ota_M35 ota_M33 ota_M35 ota_M29 ota_M43 ota_M31 ota_M35 ota_M33 ota_M35 ota_M33}
    sink_cascode    nfet {ota_M34 ota_M36 ota_M34 ota_M36 ota_M30 ota_M44 ota_M32 ota_M36 ota_M34 ota_M36 ota_M34}
    aux_tails       nfet {aux_MST aux_MN1 aux_MST aux_MN2 aux_MST}
    aux_steering    nfet {aux_MS1 aux_MS2 aux_MS2 aux_MS1}
    sensor_pair     nfet {ota_M14 ota_M15 ota_M15 ota_M14}
    aux_pair        nfet {aux_MA1 aux_MA2 aux_MA2 aux_MA1}
    load_pairs      nfet {gl_M1 gl_M4 gl_M1 gl_M4 gl_M2 gl_M3 gl_M4 gl_M1 gl_M4 gl_M1}
    fast_sink_left  nfet {ota_M11 ota_M10}
    main_pair       nfet {ota_M1 ota_M2 ota_M2 ota_M1}
    fast_sink_right nfet {ota_M12 ota_M13}
    fast_mirror     pfet {ota_M6 ota_M5 ota_M4 ota_M7 ota_M8 ota_M9}
    steering_mirror pfet {aux_MP1 aux_MP2}
    aux_mirror      pfet {aux_MA3 aux_MA4}
    load_mirror     pfet {gl_M8 gl_M7 ota_M38 ota_M39}
    source          pfet {ota_M21 ota_M23 ota_M21 ota_M23 ota_M17 ota_M25 ota_M41 ota_M27 ota_M19 ota_M23 ota_M21 ota_M23 ota_M21}
    cascode         pfet {ota_M22 ota_M24 ota_M22 ota_M24 ota_M18 ota_M26 ota_M42 ota_M28 ota_M20 ota_M24 ota_M22 ota_M24 ota_M22}
}

# MIM capacitors from the bottom up: side, top plate, bottom plate
# C2 carries with its extracted wiring what 28.4 um with the 10 fF estimate gave before the stage was
# drawn; C1 sets C2/C1 near 3.9 for the amplitude loops. Keep both equal to
# spice/taphase_stage.spice, or lvs fails.
set capacitors {
    c2 {27.74 b vssa}
    c1 {13.4 a vssa}
}

# Internal nets get a metal 3 strap over the devices instead of a spine.
# In a channel their tracks lie next to the devices, in this order, and a diode on one of them joins
# its drain to its gate inside the unit.
set local_nets {d1 n1 n2 d2 h7 g5 cs atail sp sn da}

# Rows whose gates are contacted from below, with their source-drain channel above them
set flipped_rows {main_pair fast_mirror aux_tails}

# Drains on these nets keep a quarter of their metal 1, at the end towards their track, so that
# less of it runs beside the source
set short_drains {d1 d2 n1 n2}
set drain_cover 25

# Rows drawn side by side in one band, from the left
set beside {{fast_sink_left main_pair fast_sink_right} {aux_steering sensor_pair aux_pair} {steering_mirror aux_mirror}}

# Bands holding one of these rows share one centre line, that of the widest of them
set centred {main_pair fast_mirror}

# Put the spines of the ring nodes next to the devices, so that their tracks stay short, with vdda
# between a and the b side. vssa goes last because it reaches the bottom plates on metal 3.
set first_spines {a vdda inn b o_next}
set last_spine vssa

# Dimensions in um
set device_gap 0.5
set track_pitch 0.6
set track_width 0.3
set spine_pitch 1.0
set spine_width 0.4
set tap_clearance 0.7
set block_gap 2.5
set ring_margin 0.9
set capacitor_gap 3.0
set strap_width 0.3
set group_gap 1.0
set strap_pitch 0.8
set rail(nfet) vssa
set rail(pfet) vdda

# Convert between um and Magic's internal units (5 nm)
proc internal {um} {
    return [expr {round($um * 200.0)}]
}

proc set_box {x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
}

proc paint_box {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc box_um {} {
    set values {}
    foreach value [box values] {
        lappend values [expr {$value / 200.0}]
    }
    return $values
}

# Return the bounding box of one layer inside a region of the loaded cell
proc layer_extent {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    select clear
    select area $layer
    set extent [lmap value [select bbox] {expr {$value / 200.0}}]
    select clear
    return $extent
}

# Draw one unit with the kit's generator, its gate contacted on the given side, and note where its
# terminals are. A drain cover under 100 keeps that share of the drain's metal 1, at the end away
# from the gate contact.
proc unit_cell {type width length side {drain_cover 100}} {
    global unit_cells cell_name
    set key "$type $width $length $side $drain_cover"
    if {[dict exists $unit_cells $key]} {
        return [dict get $unit_cells $key]
    }
    set top_contact [expr {$side eq "top"}]
    set drain_vias 100
    if {$drain_cover < 100} {
        set drain_vias [expr {$top_contact ? "+" : "-"}]$drain_cover
    }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $width l $length nf 1 m 1 guard 0 topc $top_contact botc [expr {!$top_contact}] \
        viadrn $drain_vias full_metal 1]
    load $name
    select top cell
    set bounds [box_um]
    lassign $bounds left bottom right top
    set half [expr {$length / 2.0}]
    set diffusion [layer_extent [string index $type 0]diff $left $bottom $right $top]
    if {$top_contact} {
        set gate [layer_extent m1 -$half [lindex $diffusion 3] $half $top]
    } else {
        set gate [layer_extent m1 -$half $bottom $half [lindex $diffusion 1]]
    }
    set geometry [dict create name $name bounds $bounds diffusion $diffusion gate $gate \
        drain [layer_extent m1 $left $bottom -$half $top] \
        source [layer_extent m1 $half $bottom $right $top]]
    load $cell_name
    dict set unit_cells $key $geometry
    return $geometry
}

# Place a cell so that its own point (x, y) lands on (x_to, y_to)
proc place {name instance bounds x y x_to y_to} {
    lassign $bounds left bottom
    set x_corner [expr {$x_to - $x + $left}]
    set y_corner [expr {$y_to - $y + $bottom}]
    set_box $x_corner $y_corner $x_corner $y_corner
    getcell $name
    identify $instance
}

proc via1 {x y} {
    set_box [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    set_box [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via3 {x y} {
    set_box [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# Draw a tap strip between rows, ending in the ring's sides
proc tap_strip {type x1 x2 y} {
    set contact [expr {$type eq "nfet" ? "psc" : "nsc"}]
    set diffusion [expr {$type eq "nfet" ? "psd" : "nsd"}]
    paint_box $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    paint_box li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    paint_box $diffusion $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# Return the drain, gate and source nets of a unit, all on the rail for a dummy
proc unit_nets {name type} {
    global devices rail
    if {$name eq "dummy"} {
        return [list $rail($type) $rail($type) $rail($type)]
    }
    return [lrange [dict get $devices $name] 3 5]
}

# Tell whether a unit is a diode on a local net, whose drain joins its gate on metal 1 in the unit
proc jumpered {name type} {
    global local_nets
    lassign [unit_nets $name $type] drain gate
    return [expr {$name ne "dummy" && $drain eq $gate && $drain in $local_nets}]
}

# Return the items of a list once each, in their first order
proc distinct {items} {
    set result {}
    foreach item $items {
        if {$item ni $result} {lappend result $item}
    }
    return $result
}

# Stack a channel's tracks upwards from y, with the rail in the middle of the signals and the local
# nets next to the devices, which lie on the given side of the channel
proc stack_tracks {nets rail y devices} {
    global track_pitch local_nets
    set locals {}
    set signals {}
    foreach net $local_nets {
        if {$net in $nets} {
            lappend locals $net
        }
    }
    foreach net $nets {
        if {$net ni $local_nets && $net ne $rail} {
            lappend signals $net
        }
    }
    if {$rail in $nets} {
        set signals [linsert $signals [expr {[llength $signals] / 2}] $rail]
    }
    if {$devices eq "above"} {
        set signals [concat $signals $locals]
    } else {
        set signals [concat $locals $signals]
    }
    set tracks {}
    foreach net $signals {
        dict set tracks $net $y
        set y [expr {$y + $track_pitch}]
    }
    return $tracks
}

proc reach {net y} {
    global spine_low spine_high
    if {![info exists spine_low($net)] || $y < $spine_low($net)} {set spine_low($net) $y}
    if {![info exists spine_high($net)] || $y > $spine_high($net)} {set spine_high($net) $y}
}

# Start the cell
units internal
snap internal
set unit_cells [dict create]
set generated {}
cellname create $cell_name
load $cell_name
puts "layout: drawing $cell_name"

# Add the dummies and measure every row
set row_units {}
foreach {row type pattern} $rows {
    set units [list [list dummy {*}[lrange [dict get $devices [lindex $pattern 0]] 1 2] 100]]
    foreach name $pattern {
        set cover [expr {[lindex [dict get $devices $name] 3] in $short_drains ? $drain_cover : 100}]
        lappend units [list $name {*}[lrange [dict get $devices $name] 1 2] $cover]
    }
    lappend units [list dummy {*}[lrange [dict get $devices [lindex $pattern end]] 1 2] 100]
    set side [expr {$row in $flipped_rows ? "bottom" : "top"}]
    set width [expr {-$device_gap}]
    foreach unit $units {
        lassign [dict get [unit_cell $type {*}[lrange $unit 1 3] $side] diffusion] left bottom right
        set width [expr {$width + $right - $left + $device_gap}]
    }
    dict set row_units $row $units
    dict set row_sides $row $side
    dict set row_widths $row $width
    dict set row_types $row $type
}

# Gather the rows into bands, joining those drawn side by side
set bands {}
foreach {row type pattern} $rows {
    set members [list $row]
    foreach band $beside {
        if {$row in $band} {
            set members $band
        }
    }
    if {$members ni $bands} {
        lappend bands $members
    }
}
set widest 0.0
foreach band $bands {
    set width [expr {-$group_gap}]
    foreach row $band {
        set width [expr {$width + [dict get $row_widths $row] + $group_gap}]
    }
    dict set band_widths $band $width
    set widest [expr {max($widest, $width)}]
}
set centred_width 0.0
foreach band $bands {
    dict set band_centred $band 0
    foreach row $band {
        if {$row in $centred} {
            dict set band_centred $band 1
            set centred_width [expr {max($centred_width, [dict get $band_widths $band])}]
        }
    }
}
set x_left 0.0
set x_right [expr {$x_left + 2 * $ring_margin + $widest}]

# Place the bands against the spine side, each between two channels of tracks. A row with its gates
# contacted at the top has its source-drain channel below; a flipped row the other way round.
set y_tap 0.0
set terminals {}
set taps {}
set blocks {}
foreach band $bands {
    set type [dict get $row_types [lindex $band 0]]
    if {![dict exists $blocks $type]} {
        if {[dict size $blocks] > 0} {
            set y_tap [expr {$y_tap + $block_gap}]
        }
        dict set blocks $type bottom $y_tap
    } else {
        lappend taps [list $type $y_tap]
    }

    # Find the nets of both channels
    set below {}
    set above {}
    foreach row $band {
        set side [dict get $row_sides $row]
        set units [dict get $row_units $row]
        puts "layout: row $row, [llength $units] $type units, gates contacted at the $side"
        foreach unit $units {
            lassign [unit_nets [lindex $unit 0] $type] drain gate source
            set channel [list $source]
            if {![jumpered [lindex $unit 0] $type]} {
                lappend channel $drain
            }
            if {$side eq "top"} {
                lappend below {*}$channel
                lappend above $gate
            } else {
                lappend below $gate
                lappend above {*}$channel
            }
        }
    }
    set below_tracks [stack_tracks [distinct $below] $rail($type) [expr {$y_tap + $tap_clearance}] above]
    set y_floor [expr {[lindex [dict values $below_tracks] end] + $tap_clearance}]

    # Put the diffusion of each row on one line, clear of the lower channel, and find its top
    set y_top $y_floor
    foreach row $band {
        set y_base $y_floor
        foreach unit [dict get $row_units $row] {
            set geometry [unit_cell $type {*}[lrange $unit 1 2] [dict get $row_sides $row] [lindex $unit 3]]
            set diff_bottom [lindex [dict get $geometry diffusion] 1]
            foreach terminal {drain gate source} {
                set y_base [expr {max($y_base, $y_floor + $diff_bottom - [lindex [dict get $geometry $terminal] 1])}]
            }
        }
        set row_top $y_base
        foreach unit [dict get $row_units $row] {
            set geometry [unit_cell $type {*}[lrange $unit 1 2] [dict get $row_sides $row] [lindex $unit 3]]
            set diff_bottom [lindex [dict get $geometry diffusion] 1]
            foreach terminal {drain gate source} {
                set row_top [expr {max($row_top, $y_base - $diff_bottom + [lindex [dict get $geometry $terminal] 3])}]
            }
        }
        dict set row_bases $row $y_base
        dict set row_tops $row $row_top
        set y_top [expr {max($y_top, $row_top)}]
    }

    # Raise a row with its gates at the top under the upper channel when a taller row shares the band
    foreach row $band {
        if {[dict get $row_sides $row] eq "top"} {
            dict set row_bases $row [expr {[dict get $row_bases $row] + $y_top - [dict get $row_tops $row]}]
        }
    }

    # Place the units left to right
    set x [expr {$x_right - $ring_margin - [dict get $band_widths $band]}]
    if {[dict get $band_centred $band]} {
        set x [expr {$x_right - $ring_margin - ($centred_width + [dict get $band_widths $band]) / 2.0}]
    }
    set placed {}
    foreach row $band {
        set side [dict get $row_sides $row]
        foreach unit [dict get $row_units $row] {
            lassign $unit name width length cover
            set geometry [unit_cell $type $width $length $side $cover]
            lassign [dict get $geometry diffusion] diff_left diff_bottom diff_right
            set x_center [expr {$x - $diff_left}]
            set y_origin [expr {[dict get $row_bases $row] - $diff_bottom}]
            place [dict get $geometry name] "${name}_${row}_[llength $placed]" \
                [dict get $geometry bounds] 0 0 $x_center $y_origin
            set x [expr {$x_center + $diff_right + $device_gap}]
            lappend placed [list $name $geometry $x_center $y_origin $side]
        }
        set x [expr {$x - $device_gap + $group_gap}]
    }
    set above_tracks [stack_tracks [distinct $above] $rail($type) [expr {$y_top + $tap_clearance}] below]

    # Run each terminal on metal 1 to its track
    foreach item $placed {
        lassign $item name geometry x_center y_origin side
        if {[jumpered $name $type]} {
            lassign [dict get $geometry drain] x1 y1 x2 y2
            lassign [dict get $geometry gate] gate_x1 gate_y1 gate_x2 gate_y2
            paint_box m1 [expr {$x_center + $x1}] [expr {$y_origin + min($y1, $gate_y1)}] \
                [expr {$x_center + $x2}] [expr {$y_origin + max($y2, $gate_y2)}]
            paint_box m1 [expr {$x_center + $x1}] [expr {$y_origin + $gate_y1}] \
                [expr {$x_center + $gate_x2}] [expr {$y_origin + $gate_y2}]
        }
        foreach terminal {drain gate source} net [unit_nets $name $type] {
            if {$terminal eq "drain" && [jumpered $name $type]} continue
            lassign [dict get $geometry $terminal] x1 y1 x2 y2
            set x1 [expr {$x_center + $x1}]
            set x2 [expr {$x_center + $x2}]
            set x_via [expr {($x1 + $x2) / 2.0}]
            if {($terminal eq "gate") == ($side eq "top")} {
                set y_track [dict get $above_tracks $net]
            } else {
                set y_track [dict get $below_tracks $net]
            }
            set y_low [expr {min($y_track, $y_origin + $y1)}]
            set y_high [expr {max($y_track, $y_origin + $y2)}]
            if {$terminal eq "gate"} {
                paint_box m1 [expr {$x_via - 0.115}] $y_low [expr {$x_via + 0.115}] $y_high
            } else {
                paint_box m1 $x1 $y_low $x2 $y_high
            }
            via1 $x_via $y_track
            lappend terminals [list $net $x_via $y_track]
        }
    }
    set y_tap [expr {[lindex [dict values $above_tracks] end] + $tap_clearance}]
    dict set blocks $type top $y_tap
}

# Group the terminals into tracks, one for each net and channel
set tracks {}
foreach terminal $terminals {
    lassign $terminal net x y
    dict lappend tracks "$net $y" $x
}

# Give a metal 3 spine to every port and to every other net on more than one track
set spine_nets $first_spines
foreach key [dict keys $tracks] {
    set net [lindex $key 0]
    if {$net ni $spine_nets && $net ni $local_nets && $net ne $last_spine
            && [llength [dict keys $tracks "$net *"]] > 1} {
        lappend spine_nets $net
    }
}
foreach net $ports {
    if {$net ni $spine_nets && $net ne $last_spine} {lappend spine_nets $net}
}
lappend spine_nets $last_spine
set x [expr {$x_right + 1.5}]
foreach net $spine_nets {
    set spine_x($net) $x
    set x [expr {$x + $spine_pitch}]
}
set x_spines_end [expr {$x - $spine_pitch}]
puts "layout: [llength $spine_nets] spines"

# Place each strap where its tracks need the least extension, nearest the middle of its terminals,
# clear of the straps beside it and of the notch that a via pad just beside it would leave
set straps {}
foreach net $local_nets {
    set spans {}
    set candidates {}
    dict for {key xs} $tracks {
        lassign $key track_net y
        if {$track_net ne $net} continue
        set xs [lsort -real $xs]
        lappend spans [list [lindex $xs 0] [lindex $xs end] $y $xs]
        lappend candidates {*}$xs
    }
    if {[llength $spans] == 0} {
        error "layout: local net $net reaches no device"
    }
    set ys [lmap span $spans {lindex $span 2}]
    set y_low [tcl::mathfunc::min {*}$ys]
    set y_high [tcl::mathfunc::max {*}$ys]
    set x_mean [expr {[tcl::mathop::+ {*}$candidates] / [llength $candidates]}]
    set best {}
    foreach x_start [lsort -real -unique [linsert $candidates 0 $x_mean]] {
        foreach step {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6} {
            set x [expr {$x_start + 0.1 * $step}]
            set clear 1
            dict for {other strap} $straps {
                lassign $strap x_other low high
                if {abs($x - $x_other) < $strap_pitch && $low < $y_high + 1.0 && $high > $y_low - 1.0} {
                    set clear 0
                }
            }
            foreach span $spans {
                foreach x_via [lindex $span 3] {
                    if {abs($x - $x_via) > 0.01 && abs($x - $x_via) < 0.5} {
                        set clear 0
                    }
                }
            }
            if {!$clear} continue
            set cost 0.0
            foreach span $spans {
                lassign $span x1 x2
                set cost [expr {$cost + max(0.0, $x1 - $x, $x - $x2)}]
            }
            set distance [expr {abs($x - $x_mean)}]
            if {$best eq "" || $cost < [lindex $best 1] - 1e-6
                    || ($cost < [lindex $best 1] + 1e-6 && $distance < [lindex $best 2])} {
                set best [list $x $cost $distance]
            }
            break
        }
    }
    if {$best eq ""} {
        error "layout: no room for the strap of $net"
    }
    dict set straps $net [list [lindex $best 0] $y_low $y_high]
}

# Draw the tracks on metal 2, out to the spine or strap where there is one
dict for {key xs} $tracks {
    lassign $key net y
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.18}]
    set x2 [expr {[lindex $xs end] + 0.18}]
    if {[info exists spine_x($net)]} {
        set x2 [expr {$spine_x($net) + 0.2}]
        via2 $spine_x($net) $y
        reach $net $y
    } elseif {[dict exists $straps $net]} {
        set x_strap [lindex [dict get $straps $net] 0]
        set x1 [expr {min($x1, $x_strap - 0.2)}]
        set x2 [expr {max($x2, $x_strap + 0.2)}]
        via2 $x_strap $y
    }
    paint_box m2 $x1 [expr {$y - $track_width / 2}] $x2 [expr {$y + $track_width / 2}]
}
dict for {net strap} $straps {
    lassign $strap x y1 y2
    paint_box m3 [expr {$x - $strap_width / 2}] [expr {$y1 - 0.165}] [expr {$x + $strap_width / 2}] [expr {$y2 + 0.165}]
}
puts "layout: [dict size $straps] straps"

# Draw the guard rings and the strips between rows
dict for {type span} $blocks {
    set_box $x_left [dict get $span bottom] $x_right [dict get $span top]
    if {$type eq "nfet"} {
        sky130::subconn_guard_draw
    } else {
        sky130::nwell_draw
    }
}
foreach tap $taps {
    lassign $tap type y
    tap_strip $type $x_left $x_right $y
}

# Tie each ring side and strip to its supply spine on local interconnect
set tie_points $taps
dict for {type span} $blocks {
    lappend tie_points [list $type [dict get $span bottom]] [list $type [dict get $span top]]
}
foreach tie $tie_points {
    lassign $tie type y
    set net $rail($type)
    set x $spine_x($net)
    paint_box li $x_right [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    set_box [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    sky130::mcon_draw
    via1 $x $y
    via2 $x $y
    reach $net $y
}

# Draw the capacitors with the kit's generator and measure their plates
set stack_height [expr {-$capacitor_gap}]
set targets {}
foreach {name spec} $capacitors {
    lassign $spec side top_net bottom_net
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    lappend generated $cap
    load $cap
    select top cell
    set bounds [box_um]
    set plate [layer_extent m3 {*}$bounds]
    set dielectric [layer_extent mimcap {*}$bounds]
    load $cell_name
    dict set cap_cells $name [list $cap $bounds $plate $dielectric]
    set stack_height [expr {$stack_height + [lindex $bounds 3] - [lindex $bounds 1] + $capacitor_gap}]
    lappend targets [expr {($spine_low($top_net) + $spine_high($top_net)) / 2.0}]
}

# Place the capacitors right of the spines, centred on the reach of their top plates' spines
set y_top [dict get $blocks pfet top]
set middle [expr {([tcl::mathfunc::min {*}$targets] + [tcl::mathfunc::max {*}$targets]) / 2.0}]
set y_cap [expr {min(max($middle - $stack_height / 2.0, 0.0), max($y_top - $stack_height, 0.0))}]
set x_cap [expr {$x_spines_end + 3.0}]
foreach {name spec} $capacitors {
    lassign $spec side top_net bottom_net
    lassign [dict get $cap_cells $name] cap bounds plate dielectric
    lassign $dielectric cap_left cap_bottom cap_right cap_top
    place $cap "x$name" $bounds [lindex $plate 0] [lindex $plate 1] $x_cap $y_cap
    set x_shift [expr {$x_cap - [lindex $plate 0]}]
    set y_shift [expr {$y_cap - [lindex $plate 1]}]
    set x_center [expr {$x_shift + ($cap_left + $cap_right) / 2.0}]
    set y_low [expr {$y_shift + $cap_bottom + 1.0}]
    set y_high [expr {$y_shift + $cap_top - 1.0}]

    # Strap the bottom plate to its spine on metal 3, low on the plate
    set y [expr {$y_low + 0.5}]
    paint_box m3 [expr {$spine_x($bottom_net) - $spine_width / 2}] [expr {$y - 0.5}] \
        [expr {$x_cap + 0.5}] [expr {$y + 0.5}]
    reach $bottom_net $y

    # Strap the top plate on metal 4, level with the middle of its spine
    set y [expr {($spine_low($top_net) + $spine_high($top_net)) / 2.0}]
    set y [expr {min(max($y, $y_low + 2.0), $y_high)}]
    via3 $spine_x($top_net) $y
    paint_box m4 [expr {$spine_x($top_net) - 0.25}] [expr {$y - 0.5}] $x_center [expr {$y + 0.5}]
    reach $top_net $y
    set y_cap [expr {$y_shift + [lindex $bounds 3] + $capacitor_gap}]
}

# Draw the spines and label the ports on them
foreach net $spine_nets {
    if {![info exists spine_low($net)]} {
        error "layout: port $net reaches no device"
    }
    set x $spine_x($net)
    set y1 [expr {$spine_low($net) - 0.5}]
    set y2 [expr {$spine_high($net) + 0.5}]
    paint_box m3 [expr {$x - $spine_width / 2}] $y1 [expr {$x + $spine_width / 2}] $y2
    set index [lsearch $ports $net]
    if {$index >= 0} {
        set_box [expr {$x - $spine_width / 2}] [expr {$y2 - 0.4}] [expr {$x + $spine_width / 2}] $y2
        label $net c m3
        port make [expr {$index + 1}]
    }
}

# Write the layout, its cells and its GDS
select top cell
lassign [box_um] left bottom right top
set width [expr {$right - $left}]
set height [expr {$top - $bottom}]
puts [format "layout: %s is %.2f um by %.2f um, %.0f um2" $cell_name $width $height [expr {$width * $height}]]
file mkdir $out_dir
foreach geometry [dict values $unit_cells] {
    lappend generated [dict get $geometry name]
}
foreach name $generated {
    load $name
    save [file join $out_dir $name]
}
load $cell_name
save [file join $out_dir $cell_name]
gds write [file join $out_dir $cell_name.gds]
puts "layout: wrote [file join $out_dir $cell_name].mag and .gds"
quit -noprompt
