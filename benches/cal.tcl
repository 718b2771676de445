#!/usr/bin/env tclsh
# taphase cal bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas taphase_meas.tcl]

set target 20e6
set t_step 2.5e-6
set t_back 3.1e-6
set t_end 3.75e-6

# Read the corner from signoff
proc setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set: run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

# Run one deck in the run folder and fail on any ngspice error
proc run_ngspice {deck log} {
    puts "cal: ngspice [file tail $deck]"
    set here [pwd]
    cd [file dirname $deck]
    set status [catch {exec ngspice -b -o $log $deck 2>@1} output]
    cd $here
    set text [read [set channel [open $log r]]]
    close $channel
    set errors [regexp -all -inline -line {^.*(?:Error|error:|Timestep too small|simulation\(s\) aborted|Unable to open).*$} $text]
    if {$status || [llength $errors] > 0} {
        error "ngspice failed on [file tail $deck]: [lindex [concat $errors [list $output]] 0]"
    }
    return $text
}

# Keep the rows of a waveform from t_start to before t_end
proc slice_between {data t_start t_end} {
    set times [meas::scale $data]
    set first [meas::find_index $times $t_start]
    set last [expr {[meas::find_index $times $t_end] - 1}]
    set columns [dict create]
    dict for {name values} [dict get $data columns] {
        dict set columns $name [lrange $values $first $last]
    }
    dict set data columns $columns
    dict set data rows [expr {$last - $first + 1}]
    return $data
}

# Measure the currents over the last whole cycles of one code's segment
#
# Ten cycles are taken where they fit. A code far from 20 MHz (a code bus in the wrong order) can
# leave fewer in a short segment, and then as many as fit are taken, down to four.
proc segment_currents {data t_start t_end} {
    set segment [slice_between $data [expr {$t_start + 50e-9}] $t_end]
    set currents {i(vsense0) i(vsense1) i(vsense2)}
    for {set cycles 10} {$cycles >= 4} {incr cycles -1} {
        if {![catch {meas::analyze_currents $segment $currents -cycles $cycles -min_peak 1e-6} result]} {
            return $result
        }
    }
    error "fewer than four whole cycles from [format %.2f [expr {$t_start * 1e6}]] to\
        [format %.2f [expr {$t_end * 1e6}]] us: $result"
}

# Write the code sources' levels for two codes
proc code_params {chosen neighbour} {
    set lines {}
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        lappend lines ".param chosen$bit=[expr {($chosen >> $bit) & 1}] neighbour$bit=[expr {($neighbour >> $bit) & 1}]"
    }
    return [join $lines \n]
}

# Run the transistors at the chosen code, its neighbour and the chosen code again
#
# The ring's frequency still drifts by up to 0.3%/us at 2.5 us, as its DC servos settle, which is
# a large share of a 1% code step. The mean of the two readings at the chosen code, one before and
# one after the neighbour's, removes a linear drift from the step.
proc run_transistors {chosen neighbour} {
    global root t_step t_back t_end
    set folder [setting DIR]
    set path [write_deck cal_tran.sp cal_tran.sp [list @HEADER@ [setting HEADER] @NETLIST@ [setting NETLIST] \
        @ROOT@ $root @T_STEP@ $t_step @T_BACK@ $t_back @T_END@ $t_end @CODES@ [code_params $chosen $neighbour]]]
    run_ngspice $path [file join $folder cal_tran.log]

    set data [meas::read_wrdata [file join $folder cal_tran.dat]]
    set before [segment_currents $data 0 $t_step]
    set neighbouring [segment_currents $data $t_step $t_back]
    set after [segment_currents $data $t_back $t_end]
    lassign [dict get $after window] t0 t1
    set supply [dict get [meas::column_stats $data i(vsupply) $t0 $t1] mean]
    return [dict create f_before [dict get $before frequency] f_neighbour [dict get $neighbouring frequency] \
        f_chosen [dict get $after frequency] supply $supply peak [dict get $after sensor_peak] thd [dict get $after thd_dbc]]
}

# Write a deck from a template in the run folder
proc write_deck {template name substitutions} {
    global root
    set channel [open [file join $root benches $template] r]
    set text [read $channel]
    close $channel
    set path [file join [setting DIR] $name]
    set channel [open $path w]
    puts -nonewline $channel [string map $substitutions $text]
    close $channel
    return $path
}

# Fit the model to this corner's block benches
proc fit_model {} {
    global root
    set folder [file join [setting DIR] fit]
    file mkdir $folder
    puts "cal: fitting the model"
    set status [catch {exec tclsh [file join $root model fit.tcl] [setting HEADER] [setting NETLIST] $folder 2>@1} output]
    puts $output
    set card [file join $folder taphase_fit.spice]
    if {$status || ![file exists $card]} {
        error "the model fit failed"
    }
    return $card
}

# Run the calibration logic on the model and read how it ends
#
# The result holds the logic's end (done, err or running), and after done the code and the model's
# frequency and comparator edges over one window of 16 clk_ref cycles at that code.
proc calibrate_model {card} {
    global root
    set vdd [setting VDD]
    set path [write_deck cal_model.sp cal_model.sp [list @HEADER@ [setting HEADER] @MODEL_CARD@ $card \
        @LIBRARY@ [file join $root build cosim taphase_cal_cosim.so] \
        @OSDI@ [file join $root build model taphase.osdi]]]
    run_ngspice $path [file join [setting DIR] cal_model.log]

    set data [meas::read_wrdata [file join [setting DIR] cal_model.dat]]
    set times [meas::scale $data]
    set level [expr {0.5 * $vdd}]
    set done [meas::crossings $times [meas::column $data v(done_v)] $level]
    if {[meas::interpolate $times [meas::column $data v(err_v)] [lindex $times end]] > $level} {
        return [dict create end err]
    }
    if {[llength $done] == 0} {
        return [dict create end running]
    }
    set t_done [lindex $done 0]

    # Read the code after done
    set code 0
    set bit 6
    foreach name {v(code6_v) v(code5_v) v(code4_v) v(code3_v) v(code2_v) v(code1_v) v(code0_v)} {
        if {[meas::interpolate $times [meas::column $data $name] [expr {$t_done + 0.5e-6}]] > $level} {
            incr code [expr {1 << $bit}]
        }
        incr bit -1
    }

    # Count comparator edges over one window of 16 clk_ref cycles at that code
    set t0 [expr {$t_done + 1e-6}]
    set t1 [expr {$t0 + 16e-6}]
    if {$t1 > [lindex $times end]} {
        error "done rose at [format %.1f [expr {$t_done * 1e6}]] us, too late for a window after it"
    }
    set edges {}
    foreach edge [meas::crossings $times [meas::column $data v(clk_osc)] $level] {
        if {$edge >= $t0 && $edge < $t1} {
            lappend edges $edge
        }
    }
    if {[llength $edges] < 2} {
        error "the model's clk_osc does not run after calibration"
    }
    set frequency [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
    puts "cal: model done at [format %.1f [expr {$t_done * 1e6}]] us, code $code,\
        [format %.4f [expr {$frequency * 1e-6}]] MHz, [llength $edges] edges in 16 us"
    return [dict create end done time $t_done code $code frequency $frequency counts [llength $edges]]
}

# Run the bench unless another script sources the procedures
if {[file normalize $::argv0] ne [file normalize [info script]]} {
    return
}

try {
    set vdd [setting VDD]
    
    # Calibrate on the model
    set card [fit_model]
    set model [calibrate_model $card]
    if {[dict get $model end] ne "done"} {
        error "the calibration on the model did not finish (it ended [dict get $model end]), so no code is chosen"
    }
    set chosen [dict get $model code]
    set f_model [dict get $model frequency]

    # Take the neighbour on the other side of 20 MHz
    if {$chosen == 127 || ($chosen > 0 && $f_model > $target)} {
        set neighbour [expr {$chosen - 1}]
    } else {
        set neighbour [expr {$chosen + 1}]
    }

    # Run the transistors at the chosen code
    set tran [run_transistors $chosen $neighbour]
    set f_chosen [dict get $tran f_chosen]
    set f_neighbour [dict get $tran f_neighbour]
    set f_mean [expr {0.5 * ([dict get $tran f_before] + $f_chosen)}]
    puts "cal: transistors [format %.4f [expr {[dict get $tran f_before] * 1e-6}]] MHz at code $chosen,\
        [format %.4f [expr {$f_neighbour * 1e-6}]] MHz at code $neighbour,\
        [format %.4f [expr {$f_chosen * 1e-6}]] MHz at code $chosen again"
    set figures [list \
        cal_code $chosen \
        cal_err_pct [expr {100.0 * abs($f_model - $target) / $target}] \
        window_counts [dict get $model counts] \
        model_err_pct [expr {100.0 * abs($f_model - $f_chosen) / $f_chosen}] \
        tran_err_pct [expr {100.0 * abs($f_chosen - $target) / $target}] \
        dac_step_pct [expr {100.0 * abs($f_mean - $f_neighbour) / min($f_mean, $f_neighbour)}] \
        power_mw [expr {1e3 * $vdd * [dict get $tran supply]}] \
        sensor_peak_ua_cal [expr {1e6 * [dict get $tran peak]}] \
        thd_dbc_cal [dict get $tran thd]]
    puts [meas::format_figures $figures]
} on error message {
    puts stderr "cal: $message"
    exit 1
}
