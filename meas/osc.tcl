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
}
set required {}
set kinds {-en-high double -min-peak double -cycles count}

# Parse the command line
if {[catch {meas::parse_arguments $argv $defaults $required $kinds} parsed]} {
    puts stderr "osc.tcl: $parsed"
    puts stderr "usage: osc.tcl FILE ?-currents {I0 I1 I2}? ?-en COLUMN|TIME? ?-en-high V? ?-pins {P0 P1 P2}? ?-min-peak A? ?-cycles N? ?-suffix TEXT?"
    exit 2
}
lassign $parsed file options
if {[dict get $options -en] eq ""} {
    puts stderr "osc.tcl: -en must name the enable column or give the enable time in s"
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
    set index 0
    foreach pin [dict get $options -pins] {
        set stats [meas::column_stats $data $pin {*}[dict get $result window]]
        lappend figures \
            pin${index}_dc_v [dict get $stats mean] \
            pin${index}_min_v [dict get $stats min] \
            pin${index}_max_v [dict get $stats max]
        incr index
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
