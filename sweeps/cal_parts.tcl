#!/usr/bin/env tclsh
# Calibration on the model over parts

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set model_dir [file join $root model]
source [file join $root benches cal.tcl]
source [file join $root model model_osc.tcl]

set usage "usage: cal_parts.tcl ?-out FOLDER? ?-name NAME?"
array set option {-out runs -name cal-parts}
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

# Refuse a record in runs/ from a tree with changes, so the record names what it ran
set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain --untracked-files=no] ne ""} {
    if {[file normalize $option(-out)] eq [file normalize runs]} {
        puts stderr "cal_parts: the tree has uncommitted changes; commit them first, or give -out FOLDER"
        exit 1
    }
    append commit " with uncommitted changes"
}
set work [file join $root build sweep cal_parts]
file delete -force $work
file mkdir $work $option(-out)
set started [clock seconds]

# Scale the ring's capacitances and lag poles of a model card by one factor
#
# The whole ring then runs on a time scale that is that factor longer, so a part's frequency at
# every code is the fitted part's divided by it, and the DAC, loops and comparator keep their fit.
proc scaled_card {card name factor out} {
    set channel [open $card r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+ (\w+) = (\S+)$} $line -> parameter value]} {
            if {$factor eq "stopped"} {
                if {$parameter eq "gm_ref"} {
                    set line "+ $parameter = 1e-12"
                }
            } elseif {[regexp {^(ca_ref|cb_ref|c_ab|c_an|c_bn|tau_\w+_ref)$} $parameter]} {
                set line "+ $parameter = [expr {$value * $factor}]"
            }
        }
        lappend lines $line
    }
    set channel [open $out w]
    puts $channel "* $name, written by sweeps/cal_parts.tcl from $card"
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# Fit the model at tt through the cal bench, which leaves the card, header and netlist
puts "cal_parts: signoff sim of the cal bench at tt"
set sim [file join $work sim]
if {[catch {exec signoff sim signoff/taphase.toml cal --corner tt --out $sim >@ stdout 2>@ stderr}]} {
    puts stderr "cal_parts: the cal bench failed at tt"
    exit 1
}
set folder [file join $sim spec cal tt]
set card [file join $folder fit taphase_fit.spice]
set header [file join $folder header.spice]
foreach file [list $card $header] {
    if {![file isfile $file]} {
        puts stderr "cal_parts: $file: no such file"
        exit 1
    }
}
set env(SIGNOFF_HEADER) $header
set env(SIGNOFF_VDD) [dict get [fit::corner $header] vdd]

# Measure the fitted part at code 64
set base [dict get [model_osc::run $card $header 64 [file join $work base]] f_model_mhz]
puts "cal_parts: the fitted part runs [format %.3f $base] MHz at code 64"

# Calibrate each part
set rows {}
set worst 0.0
set parts {}
for {set step 0} {$step <= 32} {incr step} {
    lappend parts [format %.2f [expr {16.0 + 0.25 * $step}]]
}
lappend parts stopped
foreach part $parts {
    set name [expr {$part eq "stopped" ? "stopped ring" : "part at $part MHz"}]
    set part_folder [file join $work part_$part]
    file mkdir $part_folder
    set env(SIGNOFF_DIR) $part_folder
    set factor [expr {$part eq "stopped" ? "stopped" : $base / $part}]
    set part_card [file join $part_folder taphase_fit.spice]
    scaled_card $card $name $factor $part_card
    if {$part eq "stopped"} {
        set measured -
    } else {
        set measured [format %.3f [dict get [model_osc::run $part_card $header 64 [file join $part_folder osc]] f_model_mhz]]
    }
    puts "cal_parts: $name, [expr {$measured eq "-" ? "no ring" : "$measured MHz at code 64"}]"
    set result [calibrate_model $part_card]
    set end [dict get $result end]
    if {$end eq "done"} {
        set frequency [expr {[dict get $result frequency] * 1e-6}]
        set error [expr {100.0 * abs($frequency - 20.0) / 20.0}]
        set worst [expr {max($worst, $error)}]
        lappend rows [format "| %s | %s | %d | %.4f | %.3f | %d | done |" $part $measured \
            [dict get $result code] $frequency $error [dict get $result counts]]
    } else {
        lappend rows "| $part | $measured | - | - | - | - | $end |"
    }
}

# Write the record
set minutes [expr {([clock seconds] - $started) / 60}]
set path [file join $option(-out) $option(-name).md]
set channel [open $path w]
puts $channel "# taphase calibration on the model over parts

The calibration logic taphase_cal runs on the Verilog-A model through d_cosim, as in the cal bench,
for parts whose ring runs from 16 to 24 MHz at code 64 in 0.25 MHz steps, and for a part whose ring
never starts. The model is fitted at tt by the cal bench. Each part is that fit with the ring's
capacitances and lag poles (ca_ref, cb_ref, c_ab, c_an, c_bn and every tau_*_ref) scaled by one
factor, so its ring runs on a longer or shorter time scale while the DAC, the amplitude loops and the
comparator keep their fit. The stopped part has a main transconductance of 1 pS (gm_ref = 1e-12), so its ring never starts.

Each part's frequency at code 64 comes from the model alone (\`model/model_osc.tcl\`). After done, the
frequency and the comparator edges are taken over one window of 16 clk_ref cycles at the chosen code.
Figures come from the model, not from the transistors.

## Run

| Item | Value |
| --- | --- |
| Command | \`make cal-parts\` (\`tclsh sweeps/cal_parts.tcl\`) |
| Commit | $commit |
| Date | [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] UTC |
| Minutes | $minutes |
| Fitted part at code 64 | [format %.3f $base] MHz |

## Parts

| Part at code 64 (MHz) | Model at code 64 (MHz) | Code | After calibration (MHz) | Error (%) | Edges in 16 us | End |
| --- | --- | --- | --- | --- | --- | --- |
[join $rows \n]

The worst error of the parts that finish is [format %.3f $worst]%."
close $channel
puts "cal_parts: wrote $path, worst error [format %.3f $worst]%"
