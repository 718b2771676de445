# taphase_ota schematic

source [file join [file dirname [info script]] schgen.tcl]
namespace import schgen::*

# Each column of devices hangs on one vertical wire at x = 300 * column
proc lead {column} {
    expr {300 * $column}
}

# Rows, top to bottom
set vdd_y -1000
set mirror_y -850
set cascode_y -700
set pair_y -500
set tail_y -350
set ncascode_y -300
set nmirror_y -150
set vss_y 0

begin taphase_ota taphase_ota.tcl "ring OTA stage with current copies and sensor outputs"

# main pair and tail
nmos M1 [expr {[lead 1] - 20}] $pair_y {d1 inp tail vssa} 16 0.5 \
    "W=16 L=0.5: weak inversion,\ngm/I follows 1/T"
nmos M2 [expr {[lead 2] + 20}] $pair_y {d2 inn tail vssa} 16 0.5 "same as M1" -flip
nmos M3\[7:0\] 430 $tail_y {tail nbias vssa vssa} 1 1 "8 units of the nbias diode"
wire M1.s {300 -430} {600 -430} M2.s
wire M3.d {450 -430}
name {380 -430}

# ring mirrors: PMOS copies of d1 and d2, NMOS copies of n1 and n2
foreach {column name drain gate note} {
    1 M4 d1 d1 "L=0.3: short, for a\nfast mirror pole"
    2 M7 d2 d2 "same as M4"
    3 M6 n1 d1 "same as M4"
    4 M9 n2 d2 "same as M4"
    5 M5 o_fb d1 "same as M4"
    6 M8 o_next d2 "same as M4"
} {
    pmos $name [expr {[lead $column] - 20}] $mirror_y [list $drain $gate vdda vdda] 2 0.3 $note
}
foreach {column name drain gate note} {
    3 M10 n1 n1 "L=0.3: short, for a\nfast mirror pole"
    4 M12 n2 n2 "same as M10"
    5 M13 o_fb n2 "same as M10"
    6 M11 o_next n1 "same as M10"
} {
    nmos $name [expr {[lead $column] - 20}] $nmirror_y [list $drain $gate vssa vssa] 1 0.3 $note
}
wire M1.d [diode M4]
wire M2.d [diode M7]
wire M6.d [diode M10]
wire M9.d [diode M12]
wire M5.d M13.d
wire M8.d M11.d
gates -900 M4.g M6.g M5.g
gates -920 M7.g M9.g M8.g
gates -60 M12.g M13.g
gates -40 M10.g M11.g
foreach {point} {{300 -650} {600 -650} {900 -650} {1200 -650}} {
    name $point
}

# ring ports
wire M1.g {0 -500}
port ipin {0 -500}
wire M2.g {660 -500} {660 -410} {0 -410}
port ipin {0 -410}
wire M3.g {0 -350}
port ipin {0 -350}
wire {1500 -600} {1980 -600}
port opin {1980 -600} right
wire {1800 -550} {1980 -550}
port opin {1980 -550} right

# cascode bias: vcp from M38 and M37, vcn from M39 and M40
pmos M38 [expr {[lead 8] + 20}] $mirror_y {vcp vcp vdda vdda} 1 5 "L=5: vcp near 0.4 V" -flip
pmos M39 [expr {[lead 9] - 20}] $mirror_y {vcn vcp vdda vdda} 1 5 "same as M38"
nmos M37 [expr {[lead 8] - 20}] $nmirror_y {vcp sbias vssa vssa} 1 1 "1 unit of the\nsbias diode"
nmos M40 [expr {[lead 9] - 20}] $nmirror_y {vcn vcn vssa vssa} 0.42 6 "W=0.42 L=6:\nvcn near 0.9 V"
wire M38.g M39.g
wire [diode M38] M37.d
wire M39.d [diode M40]
wire M37.g {2200 -150}
port ipin {2200 -150}
name {2400 -650}
name {2700 -650}

# sensor pair and tail
nmos M14 [expr {[lead 10] - 20}] $pair_y {e1 inp stail vssa} 20 0.5 "W=20: code-independent\ntail from sbias"
nmos M15 [expr {[lead 11] + 20}] $pair_y {e2 inn stail vssa} 20 0.5 "same as M14" -flip
nmos M16\[15:0\] 3130 $tail_y {stail sbias vssa vssa} 1 1 "16 sbias units: a 5 uA replica peak\nkeeps the pair near -40 dBc HD3"
wire M14.s {3000 -430} {3300 -430} M15.s
wire M16.d {3150 -430}
name {3080 -430}
stub M14.g -40
stub M15.g 40
stub M16.g -40

# Sensor mirrors, one column each: the PMOS mirror and cascode copy e1 or e2, the NMOS
# cascode and mirror below copy f1 or f2. Mirror L=1, cascode L=0.5, W per unit.
foreach {column units pmirror pcascode h pgate drain nmirror ncascode g ngate pnotes nnotes} {
    10 1 M17 M18 h1 e1 e1   {} {} {} {}
        {"W=4 L=1 unit:\nsensor diode" "L=0.5: wide-swing\ncascode"} {}
    11 1 M19 M20 h2 e2 e2   {} {} {} {}
        {"same as M17" "same as M18"} {}
    12 1 M25 M26 h5 e1 f1   M29 M30 g1 f1
        {"W=4 L=1 unit, gain 1\ninto the NMOS mirror" "same as M18"}
        {"W=2 L=1 unit:\ndiode of the f copy" "L=0.5: wide-swing\ncascode"}
    13 1 M27 M28 h6 e2 f2   M31 M32 g2 f2
        {"same as M25" "same as M18"} {"same as M29" "same as M30"}
    14 4 M21 M22 h3 e1 o_sp M35 M36 g4 f2
        {"W=4 L=1 units,\ngain 4 by four units" "4 units, same as M18"}
        {"W=2 L=1 units,\ngain 4 by four units" "4 units, same as M30"}
    15 4 M23 M24 h4 e2 o_sn M33 M34 g3 f1
        {"same as M21" "4 units, same as M18"} {"same as M35" "4 units, same as M30"}
    16 1 M41 M42 h7 e1 o_rep M43 M44 g5 f2
        {"unit replica of o_sp\nfor the balance servo" "same as M18"} {"same as M29" "same as M30"}
} {
    set x [expr {[lead $column] - 20}]
    set range [expr {$units > 1 ? "\[[expr {$units - 1}]:0\]" : ""}]
    pmos $pmirror$range $x $mirror_y [list $h $pgate vdda vdda] 4 1 [lindex $pnotes 0]
    pmos $pcascode$range $x $cascode_y [list $drain vcp $h vdda] 4 0.5 [lindex $pnotes 1]
    wire $pmirror.d $pcascode.s
    name [list [lead $column] -745]
    if {$nmirror ne ""} {
        nmos $ncascode$range $x $ncascode_y [list $drain vcn $g vssa] 2 0.5 [lindex $nnotes 1]
        nmos $nmirror$range $x $nmirror_y [list $g $ngate vssa vssa] 2 1 [lindex $nnotes 0]
        wire $ncascode.s $nmirror.d
        name [list [lead $column] -200]
    }
}

# sensor diodes reach past their cascodes, then the mirror and cascode gate lines
wire M14.d [diode M17 M18.d 60]
wire M15.d [diode M19 M20.d 60]
wire M26.d [diode M29 M30.d 60]
wire M28.d [diode M31 M32.d 60]
wire M22.d M36.d
wire M24.d M34.d
wire M42.d M44.d
gates -900 M17.g M25.g M21.g M41.g
gates -920 M19.g M27.g M23.g
gates -60 M31.g M35.g M43.g
gates -40 M29.g M33.g
gates -780 M18.g M20.g M26.g M28.g M22.g M24.g M42.g
wire {2400 -780} {2940 -780}
gates -225 M30.g M32.g M34.g M36.g M44.g
wire {2700 -225} {3540 -225}
foreach point {{3000 -600} {3300 -600} {3600 -450} {3900 -450}} {
    name $point
}

# sensor ports, the replica and the two sensor diodes for the balance trim
wire {4200 -550} {5100 -550}
port opin {5100 -550} right
wire {4500 -500} {5100 -500}
port opin {5100 -500} right
wire {4800 -450} {5100 -450}
port opin {5100 -450} right
wire [list [x [schgen::out M41.g 20]] -900] {5100 -900}
port iopin {5100 -900} right
wire [list [x [schgen::out M23.g 20]] -920] {5100 -920}
port iopin {5100 -920} right

# supplies
rail vdda $vdd_y 0 5100
rail vssa $vss_y 0 5100
foreach device {M4 M5 M6 M7 M8 M9 M38 M39 M17 M19 M21 M23 M25 M27 M41} {
    tap $device.s $vdd_y
}
foreach device {M3 M10 M11 M12 M13 M37 M40 M16 M29 M31 M33 M35 M43} {
    tap $device.s $vss_y
}

finish [outdir] taphase_ota \
    {{vdda inout} {vssa inout} {inp in} {inn in} {nbias in} {sbias in}} \
    {{o_fb out} {o_next out} {o_sp out} {o_sn out} {o_rep out} {e1 inout} {e2 inout}} \
    {vdda vssa inp inn nbias sbias o_fb o_next o_sp o_sn o_rep e1 e2}
