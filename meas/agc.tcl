#!/usr/bin/env tclsh
# taphase amplitude loop step figures

source [file join [file dirname [file normalize [info script]]] taphase_meas.tcl]

set defaults {
    -currents {i(vsense0) i(vsense1) i(vsense2)}
    -steps {}
    -stage 0
    -min-peak 1e-6
    -min-change-pct 2
}
set required {-steps}
set kinds {-min-peak double -min-change-pct double}

# Parse the command line
if {[catch {meas::parse_arguments $argv $defaults $required $kinds} parsed]} {
    puts stderr "agc.tcl: $parsed"
    puts stderr "usage: agc.tcl FILE -steps {T1 T2} ?-stage K? ?-currents {I0 I1 I2}? ?-min-peak A?\
        ?-min-change-pct PCT?"
    exit 2
}
lassign $parsed file options
set steps [dict get $options -steps]
if {[llength $steps] != 2 || ![string is double -strict [lindex $steps 0]]
        || ![string is double -strict [lindex $steps 1]]} {
    puts stderr "agc.tcl: -steps takes two times in s, the step and the step back"
    exit 2
}
set stage [dict get $options -stage]
if {![string is integer -strict $stage] || $stage < 0} {
    puts stderr "agc.tcl: -stage takes the index of the stepped current in -currents, from 0"
    exit 2
}

try {
    set data [meas::read_wrdata $file]
    set result [meas::analyze_steps $data [dict get $options -currents] $steps \
        -stage $stage \
        -min_peak [dict get $options -min-peak] \
        -min_change [expr {[dict get $options -min-change-pct] / 100.0}]]
    set text [meas::format_figures [list \
        agc_overshoot_pct [dict get $result overshoot_pct] \
        agc_settle_us [expr {[dict get $result settle] * 1e6}]]]
} on error message {
    puts stderr "agc.tcl: $message"
    exit 1
}
puts $text
