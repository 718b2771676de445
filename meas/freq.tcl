#!/usr/bin/env tclsh
# Clock frequency from rising edges

source [file join [file dirname [file normalize [info script]]] taphase_meas.tcl]

set defaults {-column {} -name {} -level {} -cycles 10}
set required {-column -name -level}
set kinds {-level double -cycles count}

# Parse the command line
if {[catch {meas::parse_arguments $argv $defaults $required $kinds} parsed]} {
    puts stderr "freq.tcl: $parsed"
    puts stderr "usage: freq.tcl FILE -column NAME -name FIGURE -level V ?-cycles N?"
    exit 2
}
lassign $parsed file options

try {
    set data [meas::read_wrdata $file]
    set column [dict get $options -column]
    set frequency [meas::frequency [meas::scale $data] [meas::column $data $column] \
        [dict get $options -level] [dict get $options -cycles]]
    set text [meas::format_figures [list [dict get $options -name] [expr {$frequency * 1e-6}]]]
} on error message {
    puts stderr "freq.tcl: $message"
    exit 1
}
puts $text
