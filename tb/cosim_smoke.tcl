#!/usr/bin/env tclsh
# taphase_cal d_cosim library and smoke test

set usage "usage: tclsh tb/cosim_smoke.tcl ?-build?"
set smoke 1
if {[llength $argv] > 1} {
    puts stderr $usage
    exit 2
}
switch -- [lindex $argv 0] {
    "" {}
    -build { set smoke 0 }
    default {
        puts stderr $usage
        exit 2
    }
}

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build cosim]
set library [file join $out taphase_cal_cosim.so]

# code nearest to 20 MHz for the deck's 18 MHz part
set expected_code 79

proc fail {message} {
    puts stderr "cosim: $message"
    exit 1
}

# Run a command in a folder, log its output, return it
proc run {label folder logfile command} {
    puts "cosim: $label"
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$command 2>@1} output]
    cd $here
    set log [open $logfile w]
    puts $log $output
    close $log
    if {$status} {
        fail "$label failed, see $logfile"
    }
    return $output
}

# build the library
file delete -force $out
file mkdir $out
run "vlnggen on model/taphase_cal_cosim.sv" $out [file join $out build.log] [list \
    ngspice vlnggen -- --build-jobs 2 --top-module taphase_cal_cosim \
    [file join $root model taphase_cal_cosim.sv] [file join $root rtl taphase_cal.sv]]

# vlnggen names the library after a .v source only, so with .sv sources it writes ".so".
set built [file join $out .so]
if {![file exists $built]} {
    fail "vlnggen left no library, see [file join $out build.log]"
}
file rename $built $library
puts "cosim: library $library"
if {!$smoke} {
    exit 0
}

# smoke test
set logfile [file join $out smoke.log]
set output [run "ngspice tb/cosim_smoke.sp" $root $logfile [list ngspice -b tb/cosim_smoke.sp]]
if {![regexp -line {^cosim done at ([-+0-9.eE]+) us$} $output -> done_us]} {
    fail "done never rose, see $logfile"
}
if {![regexp -line {^cosim code (\d+) done (\d+) err (\d+)$} $output -> code done err]} {
    fail "no final code, see $logfile"
}
puts "cosim: done rose at $done_us us, code $code, done $done, err $err"
if {$done != 1 || $err != 0 || $code != $expected_code} {
    fail "expected done 1, err 0 and code $expected_code"
}
puts "cosim: smoke test passed"
