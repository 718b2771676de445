#!/usr/bin/env tclsh
# taphase oscillator figures

source [file join [file dirname [file normalize [info script]]] taphase_meas.tcl]

set defaults {
    -currents {i(vsense0) i(vsense1) i(vsense2)}
    -en v(en)
    -en-high 1.8
    -pins {v(iout_p0) v(iout_p1) v(iout_p2)}
    -min-peak 1e-6
    -cycles 10
    -suffix {}
    -ring {v(xdut.a0) v(xdut.b0)}
    -a-nodes {v(xdut.a0) v(xdut.a1) v(xdut.a2)}
    -vmid v(xdut.vmid)
    -clk v(clk_osc)
    -clk-level {}
}
set required {}
set kinds {-en-high double -min-peak double -cycles count}

# Parse the command line
if {[catch {meas::parse_arguments $argv $defaults $required $kinds} parsed]} {
    puts stderr "osc.tcl: $parsed"
    puts stderr "usage: osc.tcl FILE ?-currents {I0 I1 I2}? ?-en COLUMN|TIME? ?-en-high V? ?-pins {P0 P1 P2}?\
        ?-min-peak A? ?-cycles N? ?-suffix TEXT? ?-ring {A B}? ?-a-nodes {A0 A1 A2}? ?-vmid COLUMN?\
        ?-clk COLUMN? ?-clk-level V?"
    exit 2
}
lassign $parsed file options
if {[dict get $options -en] eq ""} {
    puts stderr "osc.tcl: -en must name the enable column or give the enable time in s"
    exit 2
}
if {[llength [dict get $options -ring]] ni {0 2}} {
    puts stderr "osc.tcl: -ring takes two columns, or none to leave ring_thd_dbc out"
    exit 2
}
set clock_level [dict get $options -clk-level]
if {$clock_level eq ""} {
    set clock_level [expr {0.5 * [dict get $options -en-high]}]
} elseif {![string is double -strict $clock_level] || [regexp -nocase {nan|inf} $clock_level]} {
    puts stderr "osc.tcl: option -clk-level: \"$clock_level\" is not a valid double"
    exit 2
}

try {
    set data [meas::read_wrdata $file]

    # Measure the sensor currents
    set result [meas::analyze_currents $data [dict get $options -currents] \
        -cycles [dict get $options -cycles] \
        -min_peak [dict get $options -min-peak] \
        -enable [dict get $options -en] \
        -enable_high [dict get $options -en-high]]

    set figures [list \
        startup_us [expr {[dict get $result startup] * 1e6}] \
        phase_err_deg [dict get $result phase_err_deg] \
        amp_err_pct [dict get $result amp_err_pct] \
        thd_dbc [dict get $result thd_dbc] \
        sensor_peak_ua [expr {[dict get $result sensor_peak] * 1e6}] \
        f_osc_mhz [expr {[dict get $result frequency] * 1e-6}]]

    # Measure the pins over the same cycles
    lassign [dict get $result window] t0 t1
    set index 0
    set pin_means {}
    foreach pin [dict get $options -pins] {
        set stats [meas::column_stats $data $pin $t0 $t1]
        lappend pin_means $pin [dict get $stats mean]
        lappend figures \
            pin${index}_dc_v [dict get $stats mean] \
            pin${index}_min_v [dict get $stats min] \
            pin${index}_max_v [dict get $stats max]
        incr index
    }

    # Take the THD of the ring difference
    set times [meas::scale $data]
    set cycles [dict get $options -cycles]
    if {[llength [dict get $options -ring]] == 2} {
        lassign [dict get $options -ring] node_a node_b
        set difference [lmap a [meas::column $data $node_a] b [meas::column $data $node_b] {
            expr {$a - $b}
        }]
        set lines [meas::spectrum $times $difference $t0 $t1 $cycles $meas::harmonics]
        if {[catch {meas::thd_dbc $lines} ring_thd]} {
            error "$node_a - $node_b: $ring_thd"
        }
        lappend figures ring_thd_dbc $ring_thd
    }

    # Compare the a nodes and the pins with vmid
    set vmid [dict get $options -vmid]
    set nodes [dict get $options -a-nodes]
    if {$vmid ne "" && [llength $nodes] + [llength $pin_means] > 0} {
        set reference [dict get [meas::column_stats $data $vmid $t0 $t1] mean]
        if {[llength $nodes] > 0} {
            set worst 0.0
            foreach node $nodes {
                set mean [dict get [meas::column_stats $data $node $t0 $t1] mean]
                set worst [expr {max($worst, abs($mean - $reference))}]
            }
            lappend figures a_dc_err_mv [expr {$worst * 1e3}]
        }
        if {[llength $pin_means] > 0} {
            set worst 0.0
            foreach {pin mean} $pin_means {
                set worst [expr {max($worst, abs($mean - $reference))}]
            }
            lappend figures pin_dc_err_mv [expr {$worst * 1e3}]
        }
    }

    # Compare the clock with the sensor frequency
    set clock [dict get $options -clk]
    if {$clock ne ""} {
        set frequency [dict get $result frequency]
        if {[catch {meas::window_frequency $times [meas::column $data $clock] $clock_level \
                $t0 $t1 [expr {1.0 / $frequency}]} clock_frequency]} {
            error "$clock: $clock_frequency"
        }
        lappend figures clk_err_pct [expr {abs($clock_frequency - $frequency) / $frequency * 100.0}]
    }

    # Report each loop control that the file holds
    set controls {}
    foreach name [dict get $data names] {
        if {[regexp -nocase {^v\(xdut\.vagc([0-9]+)\)$} $name -> stage]} {
            lappend controls $stage $name
        }
    }
    foreach {stage name} [lsort -stride 2 -integer $controls] {
        lappend figures vagc${stage}_v [dict get [meas::column_stats $data $name $t0 $t1] mean]
    }

    # Name the figures of one run among several, then print only once every figure is known
    set suffix [dict get $options -suffix]
    set named {}
    foreach {name value} $figures {
        lappend named $name$suffix $value
    }
    set text [meas::format_figures $named]
} on error message {
    puts stderr "osc.tcl: $message"
    exit 1
}
puts $text
