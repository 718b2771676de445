#!/usr/bin/env tclsh
# taphase_cal logic benches

# Icarus runs both benches: it is four-state, which the reset test needs, and the bench then
# sees the same X semantics.

set usage "usage: tclsh tb/logic_bench.tcl ?-bench|-reset?"
set parts {bench reset}
if {[llength $argv] > 1} {
    puts stderr $usage
    exit 2
}
switch -- [lindex $argv 0] {
    "" {}
    -bench { set parts {bench} }
    -reset { set parts {reset} }
    default {
        puts stderr $usage
        exit 2
    }
}

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build logic]
file mkdir $out

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# Run a command, echo and log its lines, return them
proc run {label logfile command} {
    puts "logic: $label"
    if {[catch {open "|$command 2>@1" r} pipe]} {
        fail "$label: $pipe"
    }
    set log [open $logfile w]
    set lines {}
    while {[gets $pipe line] >= 0} {
        puts $log $line
        lappend lines $line
        # Leave figure lines to the summary, so each figure is printed once.
        if {![regexp {^\w+ = } $line]} {
            puts "  $line"
        }
    }
    close $log
    if {[catch {close $pipe} message]} {
        fail "$label failed, see $logfile: $message"
    }
    return $lines
}

# Take one figure from a bench's output
proc figure {name lines logfile} {
    set found {}
    foreach line $lines {
        if {[regexp "^$name = (\\d+)\$" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        fail "$logfile: expected one '$name = N' line, found [llength $found]"
    }
    return [lindex $found 0]
}

set rtl [file join $root rtl taphase_cal.sv]
set benches {
    bench {tb/taphase_cal_tb.sv failures}
    reset {tb/taphase_cal_reset_tb.sv reset_unknown}
}
set results {}

foreach part $parts {
    lassign [dict get $benches $part] source name
    set image [file join $out $part.vvp]
    file delete $image

    # compile
    run "compile $source" [file join $out $part.compile.log] \
        [list iverilog -g2012 -Wall -Wno-timescale -o $image $rtl [file join $root $source]]
    if {![file exists $image]} {
        fail "compile $source left no $image"
    }

    # simulate
    set logfile [file join $out $part.log]
    set lines [run "run $source" $logfile [list vvp -n $image]]
    lappend results $name [figure $name $lines $logfile]
}

foreach {name value} $results {
    puts "$name = $value"
}
