#!/usr/bin/env tclsh
# taphase servo loop margins

source [file join [file dirname [file normalize [info script]]] taphase_meas.tcl]

set defaults {-loops {}}
set required {-loops}
set kinds {}

# Parse the command line
if {[catch {meas::parse_arguments $argv $defaults $required $kinds} parsed]} {
    puts stderr "servo.tcl: $parsed"
    puts stderr "usage: servo.tcl FILE -loops {NAME COLUMN ?NAME COLUMN ...?}"
    exit 2
}
lassign $parsed file options
set loops [dict get $options -loops]
if {[llength $loops] == 0 || [llength $loops] % 2 != 0} {
    puts stderr "servo.tcl: -loops takes pairs of a loop name and its loop gain column"
    exit 2
}

try {
    set data [meas::read_wrdata $file]
    set frequencies [meas::scale $data]

    # Measure each loop
    set figures {}
    foreach {name column} $loops {
        lassign [meas::complex_column $data $column] real imaginary
        if {[catch {meas::loop_margin $frequencies $real $imaginary} margin]} {
            error "$column: $margin"
        }
        lappend figures ${name}_ugf_khz [expr {[dict get $margin ugf] * 1e-3}] \
            ${name}_pm_deg [dict get $margin pm]
    }
    set text [meas::format_figures $figures]
} on error message {
    puts stderr "servo.tcl: $message"
    exit 1
}
puts $text
