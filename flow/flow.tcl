#!/usr/bin/env tclsh
# OpenROAD flow on taphase_cal

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
    return $::env($name)
}

# Return the last number that a pattern captures in a file
proc last_match {path pattern what} {
    if {![file readable $path]} { fail "$what: $path is missing" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line -- $pattern $text]
    if {[llength $found] == 0} { fail "$what: no match for '$pattern' in $path" }
    set value [lindex $found end]
    if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
        fail "$what: '$value' in $path is no finite number"
    }
    return $value
}

# Check the project and the tools
set root [pwd]
set config [file join $root flow orfs config.mk]
set rtl [file join $root rtl taphase_cal.sv]
set work [file join $root build flow]
set log [file join $work flow.log]
foreach path [list $config $rtl] {
    if {![file readable $path]} { fail "$path is missing; run from the project root" }
}
set flow_home [need_env FLOW_HOME]
need_env PDK_ROOT
if {[auto_execok make] eq ""} { fail "make is not on the PATH" }

# Keep a parent make's jobs and flags out of the flow, so it runs on NUM_CORES alone
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} { unset -nocomplain env($name) }
set make [list make -C $work -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2]

# Start from an empty work folder
file delete -force $work
file mkdir $work
close [open $log w]
puts "flow: log in [file join build flow flow.log]"

# Find the flow's folders, its openroad and each corner's Liberty
if {[catch {exec {*}$make print-CORNERS print-RESULTS_DIR print-LOG_DIR print-OPENROAD_EXE \
        print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} settings]} {
    fail "the flow's settings can't be read: $settings"
}
foreach line [split $settings \n] {
    if {[regexp {^(\w+): (.*)$} $line -> name value]} { set setting($name) [string trim $value] }
}
foreach name {CORNERS RESULTS_DIR LOG_DIR OPENROAD_EXE} {
    if {![info exists setting($name)] || $setting($name) eq ""} { fail "the flow gives no $name" }
}
if {![file executable $setting(OPENROAD_EXE)]} { fail "$setting(OPENROAD_EXE) can't be run" }
foreach corner $setting(CORNERS) {
    set key [string toupper $corner]_LIB_FILES
    if {![info exists setting($key)] || $setting($key) eq ""} { fail "the flow gives no $key" }
    foreach library $setting($key) {
        if {![file readable $library]} { fail "$library is missing" }
    }
}
set results $setting(RESULTS_DIR)

# Run the stages
set flow_start [clock seconds]
foreach stage {synth floorplan place cts route finish} {
    puts "flow: $stage"
    set start [clock seconds]
    if {[catch {exec {*}$make $stage >>& $log} message]} {
        puts stderr [exec tail -n 30 $log]
        fail "$stage failed"
    }
    puts "flow: $stage took [expr {[clock seconds] - $start}] s"
}

# Time the routed block at each corner alone, with its extracted parasitics
set setup_slack ""
set hold_slack ""
foreach corner $setting(CORNERS) {
    set key [string toupper $corner]_LIB_FILES
    set script [file join $work sta_$corner.tcl]
    set channel [open $script w]
    foreach library $setting($key) { puts $channel [list read_liberty $library] }
    puts $channel [list read_db [file join $results 6_final.odb]]
    puts $channel [list read_sdc [file join $root flow orfs constraint.sdc]]
    puts $channel {set_propagated_clock [all_clocks]}
    puts $channel [list read_spef [file join $results 6_final.spef]]
    puts $channel {report_worst_slack -max -digits 4}
    puts $channel {report_worst_slack -min -digits 4}
    close $channel

    set report [file join $work sta_$corner.log]
    puts "flow: timing at $corner"
    if {[catch {exec $setting(OPENROAD_EXE) -no_init -no_splash -threads 1 -exit $script >& $report}]} {
        fail "openroad failed at $corner, see $report"
    }
    set setup [last_match $report {^worst slack max (\S+)$} "setup slack at $corner"]
    set hold [last_match $report {^worst slack min (\S+)$} "hold slack at $corner"]
    puts "flow: $corner setup slack $setup ns, hold slack $hold ns"
    if {$setup_slack eq "" || $setup < $setup_slack} { set setup_slack $setup }
    if {$hold_slack eq "" || $hold < $hold_slack} { set hold_slack $hold }
}

# Count the detailed router's last violations and the antenna check's pins
set route_log [file join $setting(LOG_DIR) 5_2_route.log]
set drc [last_match $route_log {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} "routing violations"]
set antenna [last_match $route_log {\[INFO ANT-0001\] Found (\d+) pin violations\.} "antenna violations"]
puts "flow: $drc routing and $antenna antenna violations"
puts "flow: took [expr {[clock seconds] - $flow_start}] s"

puts "setup_slack_ns = $setup_slack"
puts "hold_slack_ns = $hold_slack"
puts "violations = [expr {$drc + $antenna}]"
