#!/usr/bin/env tclsh
# taphase model against the transistors

package require Tcl 8.6

set model_dir [file dirname [file normalize [info script]]]
set root [file dirname $model_dir]
source [file join $model_dir model_osc.tcl]

set usage "usage: agree.tcl ?-corners {CORNER ...}? ?-jobs N? ?-out FOLDER?"
array set option {-corners {tt ss_cold ss_hot ff_cold ff_hot} -jobs 2 -out runs}
if {[llength $argv] % 2 != 0} {
    puts stderr $usage
    exit 2
}
foreach {key value} $argv {
    if {![info exists option($key)]} {
        puts stderr $usage
        exit 2
    }
    set option($key) $value
}
cd $root

# Refuse a record in runs/ from a tree with changes, so the record names what it ran
set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain --untracked-files=no] ne ""} {
    if {[file normalize $option(-out)] eq [file normalize runs]} {
        puts stderr "agree: the tree has uncommitted changes; commit them first, or give -out FOLDER"
        exit 1
    }
    append commit " with uncommitted changes"
}
set work build/model/agree
file delete -force $work
file mkdir $work $option(-out)
set started [clock seconds]
set target 20e6

# Run shell commands, at most -jobs at a time; each command writes its own log
proc run_jobs {commands} {
    global option
    set running {}
    set failed {}
    set queue $commands
    while {[llength $queue] > 0 || [llength $running] > 0} {
        while {[llength $queue] > 0 && [llength $running] < $option(-jobs)} {
            set queue [lassign $queue name command]
            puts "agree: start $name"
            set channel [open |[list sh -c $command] r]
            fconfigure $channel -blocking 0
            lappend running [list $name $channel]
        }
        set still {}
        foreach job $running {
            lassign $job name channel
            read $channel
            if {[eof $channel]} {
                fconfigure $channel -blocking 1
                if {[catch {close $channel} message]} {
                    puts "agree: $name failed: $message"
                    lappend failed $name
                } else {
                    puts "agree: done $name"
                }
            } else {
                lappend still $job
            }
        }
        set running $still
        after 1000
    }
    return $failed
}

# Transistor deck at one code: the macro on the benches' fixture, en at 100 ns, 3 us
proc transistor_deck {header cells code vdd} {
    global root
    set lines [list "taphase transistors at code $code" \
        ".include $header" ".include $cells" \
        ".include $root/spice/taphase_core.spice" \
        ".include $root/spice/taphase.spice" \
        ".include $root/benches/fixture.spice" \
        "ven en_drive 0 pwl(0 0 99.5n 0 100.5n {vdd})"]
    foreach level [fit::code_levels $code $vdd] bit {6 5 4 3 2 1 0} {
        lappend lines "vcode$bit code_drive$bit 0 $level"
    }
    lappend lines ".control" "save clk_osc vdd en i(vsense0) i(vsense1) i(vsense2)" \
        "tran 0.5n 3u" \
        "let clk_fraction = v(clk_osc)/v(vdd)" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata transistor.dat clk_fraction i(vsense0) i(vsense1) i(vsense2) v(en)" \
        ".endc" ".end"
    return [join $lines \n]
}

# Clock frequency and sensor peak of a transistor run
proc transistor_figures {folder vdd} {
    set data [meas::read_wrdata [file join $folder transistor.dat]]
    set times [meas::scale $data]
    set frequency [meas::frequency $times [meas::column $data clk_fraction] 0.5 10]
    set currents [meas::analyze_currents $data {i(vsense0) i(vsense1) i(vsense2)} -cycles 10 -min_peak 1e-6]
    return [list [expr {$frequency * 1e-6}] [expr {[dict get $currents sensor_peak] * 1e6}]]
}

# Model code nearest the target by bisection; the frequency rises with the code
proc model_code {card header folder} {
    global target
    set low 0
    set high 127
    set f_low [dict get [model_osc::run $card $header $low $folder/c$low] f_model_mhz]
    set f_high [dict get [model_osc::run $card $header $high $folder/c$high] f_model_mhz]
    if {$f_low * 1e6 > $target} {
        return $low
    }
    if {$f_high * 1e6 < $target} {
        return $high
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set f [dict get [model_osc::run $card $header $middle $folder/c$middle] f_model_mhz]
        if {$f * 1e6 <= $target} {
            set low $middle
            set f_low $f
        } else {
            set high $middle
            set f_high $f
        }
    }
    return [expr {abs($f_low * 1e6 - $target) <= abs($f_high * 1e6 - $target) ? $low : $high}]
}

# Transistors at codes 0, 64 and 127, and each corner's netlists, from signoff sim of osc and range
set corners $option(-corners)
set command [list signoff sim signoff/taphase.toml osc range --corner [join $corners ,] --samples 0 \
    -j $option(-jobs) --out $work/sim]
puts "agree: [join $command]"
set log [open $work/sim.log w]
set pipe [open |[concat $command 2>@1] r]
set transistor [dict create]
while {[gets $pipe line] >= 0} {
    puts $log $line
    if {[regexp {^(\w+) (\w+): (\w+=.*)$} $line -> bench corner text]} {
        foreach {-> name value} [regexp -all -inline {(\w+)=([^,\s]+)} $text] {
            dict set transistor $corner $bench.$name $value
        }
    }
}
close $log
if {[catch {close $pipe} message details] && [lindex [dict get $details -errorcode] 0] ne "CHILDSTATUS"} {
    puts stderr "agree: signoff sim did not run: $message"
    exit 1
}

# Fit each corner and find its model code nearest 20 MHz
set commands {}
foreach corner $corners {
    set run $work/sim/spec/osc/$corner
    if {![file isfile $run/run.sp] || ![file isfile $run/cells.spice]} {
        puts stderr "agree: no osc run at $corner (see $work/sim.log)"
        exit 1
    }
    set folder $work/$corner
    file mkdir $folder
    set channel [open $run/run.sp]
    set header {}
    while {[gets $channel line] >= 0} {
        append header $line \n
        if {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            break
        }
    }
    close $channel
    set channel [open $folder/header.spice w]
    puts -nonewline $channel $header
    close $channel
    file copy -force $run/cells.spice $folder/cells.spice
    lappend commands fit-$corner \
        "tclsh model/fit.tcl $folder/header.spice $folder/cells.spice $folder/fit > $folder/fit.log 2>&1"
}
set failed [run_jobs $commands]
if {[llength $failed] > 0} {
    puts stderr "agree: fits failed: $failed"
    exit 1
}

# Model at codes 0, 64, 127 and its code nearest 20 MHz
set model [dict create]
foreach corner $corners {
    set folder $work/$corner
    set card $folder/fit/taphase_fit.spice
    set header $folder/header.spice
    set near [model_code $card $header $folder/search]
    set codes($corner) [lsort -integer -unique [list 0 $near 64 127]]
    set near_code($corner) $near
    foreach code $codes($corner) {
        set figures [model_osc::run $card $header $code $folder/model$code]
        dict set model $corner $code $figures
        puts [format "agree: %s code %d model %.3f MHz" $corner $code [dict get $figures f_model_mhz]]
    }
}

# Transistors at each corner's code near 20 MHz
set commands {}
foreach corner $corners {
    set folder $work/$corner
    set vdd [dict get [fit::corner $folder/header.spice] vdd]
    foreach code $near_code($corner) {
        set run $folder/transistor$code
        file mkdir $run
        file copy -force $folder/fit/.spiceinit $run/.spiceinit
        set channel [open $run/transistor.sp w]
        puts $channel [transistor_deck [file normalize $folder/header.spice] [file normalize $folder/cells.spice] $code $vdd]
        close $channel
        lappend commands $corner-$code "cd $run && ngspice -b transistor.sp > transistor.log 2>&1"
    }
}
run_jobs $commands

# Table
set names {0 {range.f_code0_mhz range.sensor_peak_ua_code0} 64 {osc.f_osc_mhz osc.sensor_peak_ua}
    127 {range.f_code127_mhz range.sensor_peak_ua_code127}}
set rows {}
set worst_near 0.0
set worst_ends 0.0
set missing 0
foreach corner $corners {
    set folder $work/$corner
    set vdd [dict get [fit::corner $folder/header.spice] vdd]
    foreach code $codes($corner) {
        set m [dict get $model $corner $code]
        if {$code == $near_code($corner)} {
            set status [catch {transistor_figures $folder/transistor$code $vdd} figures]
            set label "$code (near 20 MHz)"
        } else {
            set status [catch {
                lassign [dict get $names $code] frequency peak
                list [dict get $transistor $corner $frequency] [dict get $transistor $corner $peak]
            } figures]
            set label $code
        }
        if {$status} {
            puts "agree: $corner code $code: no transistor figures ($figures)"
            incr missing
            lappend rows [list $corner $label none [format %.3f [dict get $m f_model_mhz]] none none \
                [format %.2f [dict get $m sensor_peak_ua]]]
            continue
        }
        lassign $figures f_transistor peak_transistor
        set error [expr {100.0 * ([dict get $m f_model_mhz] / $f_transistor - 1.0)}]
        if {$code == $near_code($corner)} {
            set worst_near [expr {max($worst_near, abs($error))}]
        } else {
            set worst_ends [expr {max($worst_ends, abs($error))}]
        }
        lappend rows [list $corner $label [format %.3f $f_transistor] [format %.3f [dict get $m f_model_mhz]] \
            [format %+.2f $error] [format %.2f $peak_transistor] [format %.2f [dict get $m sensor_peak_ua]]]
    }
}

proc table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat { --- |} [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

set out [open $option(-out)/model.md w]
puts $out "# taphase model against the transistors

This record is written by `model/agree.tcl`. At each corner the model's parameters are fitted by
`model/fit.tcl` from the block benches on the netlists of a `signoff sim` osc run, with the drawn stage
as Magic extracts it. The model then runs alone at codes 0, 64 and 127 and at its own code nearest
20 MHz. The transistors' figures come from the same `signoff sim`: the osc bench at code 64 (4 us,
frequency from the sensor currents) and the range bench at codes 0 and 127 (3 us each); at the code
near 20 MHz this script runs the macro on the benches' fixture for 3 us on the same netlists. The
model's frequency comes from clk_osc's rising edges over 40 cycles of 6 us, the transistors' over their
last 10 cycles. The sensor peak is the mean of the three electrode currents.

A figure shown as none was not printed, because its run failed (see `$work`).

## Run

[table {Item Value} [list \
    [list Command "`tclsh model/agree.tcl [join $argv]`"] \
    [list Commit $commit] \
    [list Date "[clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] UTC"] \
    [list Minutes [expr {([clock seconds] - $started) / 60}]]]]

## Frequency

Worst model error at the codes near 20 MHz: [format %.2f $worst_near]%. Worst at codes 0, 64 and 127: [format %.2f $worst_ends]%.

[table {Corner Code {Transistors (MHz)} {Model (MHz)} {Model error (%)} {Sensor peak, transistors (uA)} {Sensor peak, model (uA)}} $rows]"
close $out
set out [open $option(-out)/model.csv w]
puts $out "corner,code,f_transistor_mhz,f_model_mhz,error_pct,sensor_transistor_ua,sensor_model_ua"
foreach row $rows {
    puts $out [join [lreplace $row 1 1 [lindex [lindex $row 1] 0]] ,]
}
close $out
puts "agree: wrote $option(-out)/model.md and model.csv"
if {$missing > 0} {
    puts stderr "agree: $missing transistor figures missing"
    exit 1
}
