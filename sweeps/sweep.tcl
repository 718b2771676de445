#!/usr/bin/env tclsh
# taphase characterisation sweeps

source [file join [file dirname [file normalize [info script]]] sweep_common.tcl]
source [file join $sweep::root meas taphase_meas.tcl]

set usage {usage: sweep.tcl spread|critical|codes|crossings ?-jobs N? ?-corners {NAME ...}? ?-out FOLDER?
       spread:    ?-currents {UA ...}?
       critical:  ?-sides {UM ...}|FROM:TO:STEP?
       codes:     ?-codes {CODE ...}?
       crossings: ?-benches {BENCH ...}?
Records go to runs/ (from a commit only) or to the -out folder.}

set defaults {
    spread {-corners {} -currents {6 8 10 12 14 16}}
    critical {-corners {tt} -sides 15.6:16.8:0.1}
    codes {-corners {tt} -codes {0 64 127}}
    crossings {-corners {} -benches {ota kick osc range}}
}

# Timing and fixed figures of the sweeps
set enable_time 100e-9
set spread_stop 3u
set critical_stop 5u
set codes_stop 4u
set early_window {1.0e-6 1.5e-6}
set late_window {4.5e-6 5.0e-6}
set start_margin 1.04
set held_growth [expr {log(0.5)}]
set floor_mvpp 5.0
set k0_ratio 2.0
set dac_base 74
set dac_full 112
set dac_codes 127
set spread_margin 1.353
set range_low_mhz 17.0
set range_high_mhz 23.0
set target_mhz 20.0
set step_limit_pct 1.0
set phase_limit_deg 30.0
set settle_margin_us 1.0
set crossings_config sweeps/crossings.toml
# The DAC's output diodes are nine separate unit devices, so the bench diodes are too.
set diode_device {sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1}
set diode_units 9

# Probes of the oscillator measurement
set osc_saves {v(en) v(iout_p0) v(iout_p1) v(iout_p2) i(vsense0) i(vsense1) i(vsense2)}
set osc_columns {i(vsense0) i(vsense1) i(vsense2) v(en) v(iout_p0) v(iout_p1) v(iout_p2)}

# Return the reference current and the DAC current in uA
proc iref_ua {temp} {
    return [expr {10.0 * ($temp + 273.15) / 300.15}]
}

proc dac_current_ua {temp code} {
    global dac_base dac_full
    return [expr {[iref_ua $temp] * ($dac_base + $code) / double($dac_full)}]
}

# Expand FROM:TO:STEP into a list
proc expand_range {text} {
    if {![regexp {^([0-9.]+):([0-9.]+):([0-9.]+)$} $text -> from to step]} {
        return $text
    }
    set values {}
    set count [expr {int(round(($to - $from) / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [format %.4g [expr {$from + $index * $step}]]
    }
    return $values
}

# Empty the work folder of a sweep and snapshot its inputs
proc start_sweep {name} {
    set base [file join $sweep::root build sweep $name]
    file delete -force $base
    sweep::snapshot $base
    return $base
}

# Write the control block of a transient run
proc control_block {stop saves columns file} {
    return [join [list \
        .control \
        "save [join $saves]" \
        "tran 0.2n $stop" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $file [join $columns]" \
        .endc \
        .end] \n]
}

proc enable_source {net} {
    global enable_time
    set ns [expr {$enable_time * 1e9}]
    return "ven $net 0 pwl(0 0 [expr {$ns - 0.5}]n 0 [expr {$ns + 0.5}]n {vdd})"
}

# Write the drive sources of the fixture for one code
proc code_sources {code} {
    set lines [list [enable_source en_drive]]
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]
        lappend lines "vcode$bit code_drive$bit 0 $level"
    }
    return [join $lines \n]
}

# Write a whole-top deck on the bench fixture
proc top_deck {title corner core top code stop saves columns file} {
    return [join [list \
        "taphase sweep: $title" \
        [sweep::corner_header $corner] \
        [sweep::cell_library] \
        [sweep::leaf_includes $sweep::leaf_cells] \
        ".include $core" \
        ".include $top" \
        ".include [sweep::input benches/fixture.spice]" \
        [code_sources $code] \
        [control_block $stop $saves $columns $file]] \n]
}

# Make a copy of the top whose core takes a C1 side
proc top_with_side {side} {
    set result {}
    set found 0
    foreach statement [sweep::statements [sweep::slurp spice/taphase.spice]] {
        if {[string equal -nocase [sweep::first_word $statement] xcore]} {
            if {![regexp {\mtaphase_core\s*$} [lindex $statement end]]} {
                error "spice/taphase.spice: xcore does not end with taphase_core"
            }
            lset statement end "[string trimright [lindex $statement end]] c1_side=$side"
            incr found
        }
        lappend result $statement
    }
    if {$found != 1} {
        error "spice/taphase.spice: $found xcore instances"
    }
    return [sweep::join_statements $result]
}

# Make a copy of the core with instances removed and an optional C1 side
proc core_variant {pattern expected {side ""}} {
    lassign [sweep::filter [sweep::slurp spice/taphase_core.spice] $pattern 0] text dropped
    if {$dropped != $expected} {
        error "spice/taphase_core.spice: $dropped instances match $pattern, $expected expected"
    }
    if {$side ne "" && ![regsub {(\mc1_side=)\S+} $text "\\1$side" text]} {
        error "spice/taphase_core.spice: no c1_side parameter"
    }
    return $text
}

# Read the C1 and C2 figures of the core
proc core_capacitance {} {
    set text [sweep::slurp spice/taphase_core.spice]
    set law [sweep::mim_law]
    set c2_side {}
    foreach statement [sweep::statements $text] {
        if {[regexp -nocase {^xc2_0\s.*\mW=([0-9.]+)\s+L=([0-9.]+)} [join $statement " "] -> width length]} {
            set c2_side [list $width $length]
        }
    }
    if {$c2_side eq ""} {
        error "spice/taphase_core.spice: no xc2_0 capacitor"
    }
    if {![regexp {\mc1_side=([0-9.]+)} $text -> c1_side]} {
        error "spice/taphase_core.spice: no c1_side parameter"
    }
    set wire_a [sweep::capacitor_value $text cw_a0]
    set wire_b [sweep::capacitor_value $text cw_b0]
    set c2 [expr {[sweep::mim_cap $law {*}$c2_side] + $wire_b}]
    return [dict create law $law c2 $c2 wire_a $wire_a wire_b $wire_b c2_side $c2_side c1_side $c1_side]
}

proc ratio_at_side {caps side} {
    set c1 [expr {[sweep::mim_cap [dict get $caps law] $side $side] + [dict get $caps wire_a]}]
    return [expr {[dict get $caps c2] / $c1}]
}

proc side_for_ratio {caps ratio} {
    set c1 [expr {[dict get $caps c2] / $ratio - [dict get $caps wire_a]}]
    return [sweep::mim_side [dict get $caps law] $c1]
}

# Simulate the prepared runs, sort out the failures and measure the oscillator if asked
proc simulate {runs jobs output {measure 0}} {
    sweep::run_all [lmap run $runs {dict get $run folder}] $jobs
    set checked {}
    foreach run $runs {
        set reason [sweep::run_error [dict get $run folder] $output]
        dict set run status [expr {$reason eq "" ? "ok" : "failed"}]
        dict set run reason $reason
        if {$measure && $reason eq ""} {
            lassign [sweep::measure_osc [dict get $run folder] [dict get $run corner vdd]] alive figures
            if {$alive} {
                dict set run figures $figures
            } else {
                dict set run status "no oscillation"
                dict set run reason $figures
            }
        }
        lappend checked $run
    }
    return $checked
}

proc runs_at {runs corner_name} {
    return [lmap run $runs {
        if {[dict get $run corner name] ne $corner_name} continue
        set run
    }]
}

proc figure {run name} {
    if {[dict get $run status] ne "ok" || ![dict exists $run figures $name]} {
        return ""
    }
    return [dict get $run figures $name]
}

proc status_cell {run name {format %.3f}} {
    if {[dict get $run status] ne "ok"} {
        return [dict get $run status]
    }
    return [sweep::number [figure $run $name] $format]
}

# Flag measured runs that are not a steady three-phase ring
proc steady_remark {run} {
    global codes_stop phase_limit_deg settle_margin_us
    if {[dict get $run status] ne "ok"} {
        return ""
    }
    set stop_us [expr {[sweep::spice_number $codes_stop] * 1e6}]
    set reasons {}
    if {[figure $run phase_err_deg] > $phase_limit_deg} {
        lappend reasons "phase error over $phase_limit_deg deg"
    }
    if {[figure $run startup_us] > $stop_us - $settle_margin_us} {
        lappend reasons "start-up not over"
    }
    if {[llength $reasons] == 0} {
        return ""
    }
    return "not steady ([join $reasons {, }])"
}

# Write a record as markdown and CSV into the output folder
proc corner_table {corners} {
    set rows {}
    foreach corner $corners {
        set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}]
        set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typical"}]
        lappend rows [list [dict get $corner name] [dict get $corner process] \
            [dict get $corner vdd] [dict get $corner temp] $res $cap]
    }
    return [sweep::table {Corner Process {Supply (V)} {Temperature (C)} Resistors {MIM caps}} $rows]
}

proc failure_section {runs} {
    set rows {}
    foreach run $runs {
        if {[dict get $run status] ne "ok"} {
            lappend rows [list [dict get $run run] [dict get $run status] [dict get $run reason]]
        }
    }
    if {[llength $rows] == 0} {
        return "Every run was simulated and measured."
    }
    return [sweep::table {Run Status Reason} $rows]
}

proc write_record {name title intro sections runs corners csv_header csv_rows} {
    global command out_folder source_text
    set run_rows [list [list Command "`$command`"] [list Commit $source_text]]
    if {[dict size $sweep::inputs] > 0} {
        lappend run_rows [list {Netlists (md5)} [sweep::input_digests]]
    }
    lappend run_rows [list Date [clock format [clock seconds] -format "%Y-%m-%d %H:%M"]]
    set sections [list \
        Run [list [sweep::table {Item Value} $run_rows]] \
        Corners [list [corner_table $corners]] \
        {*}$sections \
        {Failed runs} [list [failure_section $runs]]]

    set parts [list "# $title" "" [join $intro "\n\n"] ""]
    foreach {heading blocks} $sections {
        lappend parts "## $heading" "" [join $blocks "\n\n"] ""
    }
    sweep::spit [file join $out_folder $name.md] [join $parts \n]
    sweep::write_csv [file join $out_folder $name.csv] $csv_header $csv_rows
}

# Frequency against bias current at the corners
proc unit_diodes {name net} {
    global diode_device diode_units
    set lines {}
    for {set unit 0} {$unit < $diode_units} {incr unit} {
        lappend lines "${name}_$unit $net $net vssa vssa $diode_device"
    }
    return [join $lines \n]
}

proc run_spread {options} {
    global spread_stop osc_saves osc_columns
    set corners [sweep::corners [dict get $options -corners]]
    set currents [dict get $options -currents]
    set base [start_sweep spread]

    # Take the core's neighbours and the electrodes from the product files
    set top [sweep::pick [sweep::slurp spice/taphase.spice] {^(xcore|xvmid|cw_vmid|cw_nbias|cw_sbias)$}]
    set electrodes [sweep::pick [sweep::slurp benches/fixture.spice] {^(relectrode|celectrode|vsense)\w*$}]

    # Write the decks
    set runs {}
    foreach corner $corners {
        foreach current $currents {
            set name [dict get $corner name]_i$current
            set folder [file join $base $name]
            sweep::write_run $folder [join [list \
                "taphase sweep: core alone at $current uA" \
                [sweep::corner_header $corner] \
                [sweep::leaf_includes {taphase_ota taphase_gl taphase_vmid}] \
                ".include [sweep::input spice/taphase_core.spice]" \
                "vsupply vdda 0 {vdd}" \
                "vground vssa 0 0" \
                "inbias vdda nbias ${current}u" \
                [unit_diodes xnbias nbias] \
                "bsbias vdda sbias I = 10u*(temper+273.15)/300.15" \
                [unit_diodes xsbias sbias] \
                [enable_source en] \
                $top \
                $electrodes \
                [control_block $spread_stop $osc_saves $osc_columns osc.dat]] \n]
            lappend runs [dict create run $name folder $folder corner $corner current $current]
        }
    }

    puts "spread: [llength $corners] corners, [llength $currents] currents"
    set runs [simulate $runs [dict get $options -jobs] osc.dat 1]
    write_spread $runs $corners $currents
    return $runs
}

proc write_spread {runs corners currents} {
    global dac_base dac_full dac_codes spread_margin range_low_mhz range_high_mhz target_mhz step_limit_pct diode_device diode_units

    # Tabulate frequency against current and fit each corner
    set rows {}
    set csv {}
    set fits [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set row [list $name]
        set points {}
        foreach run [runs_at $runs $name] {
            set f [figure $run f_osc_mhz]
            lappend row [status_cell $run f_osc_mhz]
            lappend csv [list $name [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] \
                [dict get $run current] $f [figure $run sensor_peak_ua] \
                [figure $run thd_dbc] [figure $run startup_us] [dict get $run status] [dict get $run reason]]
            if {$f ne ""} {
                lappend points [list [dict get $run current] $f]
            }
        }
        lappend rows $row

        set fit [dict create points [llength $points]]
        if {[llength $points] >= 2} {
            set xs {}
            set ys {}
            foreach point [lsort -real -index 0 $points] {
                lappend xs [expr {log([lindex $point 0])}]
                lappend ys [expr {log([lindex $point 1])}]
            }
            dict set fit xs $xs
            dict set fit ys $ys
            dict set fit alpha [sweep::slope $xs $ys]
            dict set fit f10 [expr {exp([lindex [sweep::interpolate $xs $ys [expr {log(10.0)}]] 0])}]
            foreach code [list 0 64 $dac_codes] {
                set current [dac_current_ua [dict get $corner temp] $code]
                lassign [sweep::interpolate $xs $ys [expr {log($current)}]] y outside
                dict set fit current$code $current
                dict set fit f$code [expr {exp($y)}]
                dict set fit out$code $outside
            }
        }
        dict set fits $name $fit
    }
    set frequency_table [sweep::table [list Corner {*}[lmap current $currents {string cat $current " uA"}]] $rows]

    # Derive the spread figures
    set fitted {}
    set missing {}
    dict for {name fit} $fits {
        if {[dict exists $fit alpha]} {
            lappend fitted $name
        } else {
            lappend missing $name
        }
    }
    set dac_ratio [expr {($dac_base + $dac_codes) / double($dac_base)}]
    set derived {}
    if {[llength $fitted] >= 2} {
        set scope ""
        if {[llength $missing] > 0} {
            set scope " over [join $fitted {, }] only ([join $missing {, }] has no fit)"
        }
        set f10s [lmap name $fitted {dict get $fits $name f10}]
        set alpha_min [tcl::mathfunc::min {*}[lmap name $fitted {dict get $fits $name alpha}]]
        set spread [expr {[tcl::mathfunc::max {*}$f10s] / [tcl::mathfunc::min {*}$f10s]}]
        set required [expr {($spread_margin * $spread) ** (1.0 / $alpha_min)}]
        lappend derived [list "Spread S at 10 uA, largest over smallest f$scope" [format %.4f $spread]]
        lappend derived [list "Smallest alpha$scope" [format %.4f $alpha_min]]
        lappend derived [list "Required current range (1.353 S)^(1/alpha_min)$scope" [format %.4f $required]]
        lappend derived [list "DAC range, code 127 over code 0" [format %.4f $dac_ratio]]
        lappend derived [list "DAC range sufficient$scope" [expr {$dac_ratio >= $required ? "yes" : "no"}]]
    } else {
        lappend derived [list "Spread S" "not available, fewer than two corners have a fit"]
    }

    # Check the code range and the step near 20 MHz
    set code_rows {}
    set covered 1
    set fastest ""
    dict for {name fit} $fits {
        if {![dict exists $fit alpha]} {
            lappend code_rows [list $name n/a n/a n/a n/a n/a]
            set covered unknown
            continue
        }
        set cells [list $name [format %.3f [dict get $fit alpha]]]
        foreach code [list 0 64 $dac_codes] {
            set text [format "%.2f (%.2f uA)" [dict get $fit f$code] [dict get $fit current$code]]
            if {[dict get $fit out$code]} {
                append text " extrapolated"
            }
            lappend cells $text
        }
        set reaches [expr {[dict get $fit f0] <= $range_low_mhz && [dict get $fit f$dac_codes] >= $range_high_mhz}]
        if {!$reaches && $covered ne "unknown"} {
            set covered 0
        }
        lappend cells [expr {$reaches ? "yes" : "no"}]
        lappend code_rows $cells
        if {$fastest eq "" || [dict get $fit f64] > [dict get $fits $fastest f64]} {
            set fastest $name
        }
    }
    lappend derived [list "17 and 23 MHz reached at every corner" \
        [dict get {1 yes 0 no unknown "not known, a corner has no fit"} $covered]]
    if {$fastest ne ""} {
        set fit [dict get $fits $fastest]
        set corner [lindex [sweep::corners [list $fastest]] 0]
        lassign [sweep::interpolate [dict get $fit ys] [dict get $fit xs] [expr {log($target_mhz)}]] x outside
        set current [expr {exp($x)}]
        set code [expr {$current * $dac_full / [iref_ua [dict get $corner temp]] - $dac_base}]
        set step [expr {100.0 * [dict get $fit alpha] / ($dac_base + $code)}]
        set note [expr {$code < 0 || $code > $dac_codes ? ", outside the code range" : ""}]
        lappend derived [list "Fastest corner (highest f at code 64)" $fastest]
        lappend derived [list "Code for 20 MHz at $fastest" [format "%.1f (%.2f uA%s)" $code $current $note]]
        lappend derived [list "DAC step alpha/($dac_base + c) at that code" [format "%.3f %% (limit %.0f %%)" $step $step_limit_pct]]
    }

    write_record spread "taphase frequency spread" \
        [list "The ring frequency of the taphase core is measured against its bias current at every corner. The core runs alone with its real mid-supply reference, the bench electrodes and enable at 100 ns. Its nbias is fed from an ideal current into $diode_units diode-connected units of $diode_device, as in the DAC, and sbias from a 10 uA PTAT current into a like diode. The same absolute currents are applied at every corner, and each run lasts 3 us. The frequency is the oscillator measurement's f_osc_mhz."] \
        [list \
            "Frequency (MHz) against nbias current" [list $frequency_table] \
            "Derived figures" [list \
                "The DAC current at code c is iref(T) ($dac_base + c) / $dac_full, with iref(T) = 10 uA (T + 273.15) / 300.15. The frequency at a code is interpolated on ln f against ln I, and the end segments are extended where the code current lies outside the swept currents. Alpha is the least-squares slope of ln f against ln I." \
                [sweep::table {Corner Alpha {f at code 0 (MHz)} {f at code 64 (MHz)} {f at code 127 (MHz)} {17 and 23 MHz reached}} $code_rows] \
                [sweep::table {Figure Value} $derived]]] \
        $runs $corners \
        {corner process vdd_v temp_c current_ua f_osc_mhz sensor_peak_ua thd_dbc startup_us status reason} $csv

    puts "spread: derived figures"
    foreach row $code_rows {
        puts "  [join $row {  }]"
    }
    foreach row $derived {
        puts "  [join $row {: }]"
    }
}

# C1 sweep to the start/no-start point
proc run_critical {options} {
    global critical_stop
    set corners [sweep::corners [dict get $options -corners]]
    set sides [expand_range [dict get $options -sides]]
    set base [start_sweep critical]
    set core [sweep::input spice/taphase_core.spice]

    # Write the decks
    set runs {}
    foreach corner $corners {
        foreach side $sides {
            set name [dict get $corner name]_c1_$side
            set folder [file join $base $name]
            set top [file join $folder taphase_side.spice]
            sweep::spit $top "[top_with_side $side]\n"
            sweep::write_run $folder [top_deck "C1 side $side um at code 64" $corner $core $top 64 \
                $critical_stop {v(xdut.a0) v(xdut.b0)} {v(xdut.a0) v(xdut.b0)} ring.dat]
            lappend runs [dict create run $name folder $folder corner $corner side $side]
        }
    }

    puts "critical: [llength $corners] corners, [llength $sides] sides"
    set runs [measure_growth [simulate $runs [dict get $options -jobs] ring.dat]]
    write_critical $runs $corners
    return $runs
}

# Compare the a0 - b0 envelope late and early
proc measure_growth {runs} {
    global early_window late_window
    set measured {}
    foreach run $runs {
        if {[dict get $run status] eq "ok"} {
            try {
                set data [meas::read_wrdata [file join [dict get $run folder] ring.dat]]
                set times [meas::scale $data]
                set difference [lmap a [meas::column $data v(xdut.a0)] b [meas::column $data v(xdut.b0)] {
                    expr {$a - $b}
                }]
                set envelopes {}
                foreach window [list $early_window $late_window] {
                    set stats [meas::window_stats $times $difference {*}$window]
                    lappend envelopes [expr {[dict get $stats max] - [dict get $stats min]}]
                }
                lassign $envelopes early_pp late_pp
                if {$early_pp <= 0.0 || $late_pp <= 0.0} {
                    error "flat a0 - b0 envelope"
                }
                dict set run early_mv [expr {$early_pp * 1e3}]
                dict set run late_mv [expr {$late_pp * 1e3}]
                dict set run growth [expr {log($late_pp / $early_pp)}]
            } on error message {
                dict set run status "not measured"
                dict set run reason $message
            }
        }
        lappend measured $run
    }
    return $measured
}

proc write_critical {runs corners} {
    global start_margin held_growth floor_mvpp
    set caps [core_capacitance]
    set rows {}
    set csv {}
    set derived {}
    foreach corner $corners {
        set name [dict get $corner name]
        set points {}
        foreach run [runs_at $runs $name] {
            set side [dict get $run side]
            set ratio [ratio_at_side $caps $side]
            if {[dict get $run status] eq "ok"} {
                set growth [dict get $run growth]
                set starts [expr {$growth > $held_growth && [dict get $run late_mv] >= $floor_mvpp}]
                set verdict [expr {$starts ? "starts" : "no start"}]
                lappend points [list $side $growth $starts]
                lappend rows [list $name $side [format %.4f $ratio] [format %.2f [dict get $run early_mv]] \
                    [format %.2f [dict get $run late_mv]] [format %+.4f $growth] $verdict]
                lappend csv [list $name $side $ratio [dict get $run early_mv] [dict get $run late_mv] $growth $verdict ""]
            } else {
                lappend rows [list $name $side [format %.4f $ratio] - - - [dict get $run status]]
                lappend csv [list $name $side $ratio "" "" "" [dict get $run status] [dict get $run reason]]
            }
        }

        # Interpolate the first start to no-start change
        set points [lsort -real -index 0 $points]
        set critical ""
        set changes 0
        foreach point [lrange $points 0 end-1] next [lrange $points 1 end] {
            lassign $point side0 growth0 starts0
            lassign $next side1 growth1 starts1
            if {$starts0 == $starts1} {
                continue
            }
            incr changes
            if {$critical ne ""} {
                continue
            }

            # Take the midpoint where the floor, not the growth, decided the verdict
            if {($growth0 - $held_growth) * ($growth1 - $held_growth) < 0} {
                set critical [expr {$side0 + ($side1 - $side0) * ($growth0 - $held_growth) / ($growth0 - $growth1)}]
            } else {
                set critical [expr {0.5 * ($side0 + $side1)}]
            }
        }
        if {$critical eq ""} {
            lappend derived [list $name "Critical C1 side" "not bracketed by the sweep"]
            continue
        }
        set ratio [ratio_at_side $caps $critical]
        set target [expr {$start_margin * $ratio}]
        set design_ratio [ratio_at_side $caps [dict get $caps c1_side]]
        lappend derived [list $name "Critical C1 side (um)" [format %.3f $critical]]
        lappend derived [list $name "Critical C2/C1" [format %.4f $ratio]]
        lappend derived [list $name "1.04 times critical C2/C1" [format %.4f $target]]
        lappend derived [list $name "C1 side for 1.04 times critical (um)" [format %.3f [side_for_ratio $caps $target]]]
        lappend derived [list $name "C2/C1 of the design (side [dict get $caps c1_side] um)" \
            [format "%.4f (%.4f times critical)" $design_ratio [expr {$design_ratio / $ratio}]]]
        if {$changes > 1} {
            lappend derived [list $name "Start/no-start changes in the sweep" $changes]
        }
    }

    lassign [dict get $caps law] area perimeter
    write_record critical "taphase start-up margin" \
        [list \
            "The whole taphase macro runs on the bench fixture at code 64 with enable at 100 ns, while the side of the three C1 capacitors is swept. Each run lasts 5 us. The peak-to-peak of v(a0) - v(b0) is taken between 1.0 and 1.5 us and between 4.5 and 5.0 us, and the natural log of the late over the early envelope is the growth." \
            "A ring that has reached its limit amplitude before 1 us neither grows nor decays, so its growth sits near zero on either side. A run is therefore taken to start when its late envelope is at least half the early one ([format %.3f $held_growth] in log) and at least [format %g $floor_mvpp] mVpp. A run that has decayed to the floor before 1 us reads a growth of noise, and it is taken as no start whatever its sign. The critical side is interpolated on the growth, at the half-envelope level, between the first pair of sides whose verdicts differ." \
            "C2/C1 is computed from the kit's MIM law, C = W L [format %g $area] + (W + L) [format %g $perimeter] F, plus the wire loads of the core netlist ([format %g [expr {[dict get $caps wire_a] * 1e15}]] fF on each a node and [format %g [expr {[dict get $caps wire_b] * 1e15}]] fF on each b node). C2 is [join [dict get $caps c2_side] { by }] um, so C2 is [format %.1f [expr {[dict get $caps c2] * 1e15}]] fF with its wire."] \
        [list \
            "Growth against C1 side" [list [sweep::table {Corner {C1 side (um)} C2/C1 {Early a0-b0 (mVpp)} {Late a0-b0 (mVpp)} {ln growth} Verdict} $rows]] \
            "Derived figures" [list [sweep::table {Corner Figure Value} $derived]]] \
        $runs $corners \
        {corner c1_side_um c2_over_c1 early_mvpp late_mvpp ln_growth verdict reason} $csv

    puts "critical: derived figures"
    foreach row $derived {
        puts "  [join $row {: }]"
    }
}

# THD, start-up and sensor peak at three codes for the core variants
proc run_codes {options} {
    global codes_stop start_margin k0_ratio phase_limit_deg settle_margin_us osc_saves osc_columns
    set corners [sweep::corners [dict get $options -corners]]
    set codes [dict get $options -codes]
    set base [start_sweep codes]
    set top [sweep::input spice/taphase.spice]

    # Build the core variants
    set caps [core_capacitance]
    set k0_ratio_margin [expr {$k0_ratio * $start_margin}]
    set k0_side [format %.3f [side_for_ratio $caps $k0_ratio_margin]]
    set variants [list \
        design "the design as it is" {} 0 "" $codes \
        k0 "gain limiter removed, C1 side $k0_side um for C2/C1 = [format %.2f $k0_ratio_margin]" {^xgl\d+$} 3 $k0_side $codes \
        kick "clamps on a0 (to vkick) and b0 (to vmid) alone" {^xsw_(a1|a2|b1|b2)[np]$} 8 "" {64} \
        a0_only "clamp on a0 (to vkick) alone" {^xsw_(b0|a1|a2|b1|b2)[np]$} 10 "" {64}]
    set runs {}
    set descriptions {}
    foreach {variant description pattern expected side variant_codes} $variants {
        if {$variant eq "design"} {
            set core [sweep::input spice/taphase_core.spice]
        } else {
            set core [file join $base variants taphase_core_$variant.spice]
            sweep::spit $core "[core_variant $pattern $expected $side]\n"
        }
        lappend descriptions [list $variant $description]
        foreach corner $corners {
            foreach code $variant_codes {
                set name [dict get $corner name]_${variant}_code$code
                set folder [file join $base $name]
                sweep::write_run $folder [top_deck "$variant at code $code" $corner $core $top $code $codes_stop \
                    $osc_saves $osc_columns osc.dat]
                lappend runs [dict create run $name folder $folder corner $corner variant $variant code $code]
            }
        }
    }

    puts "codes: [llength $runs] runs"
    set runs [simulate $runs [dict get $options -jobs] osc.dat 1]

    # Tabulate the figures
    set figures {startup_us thd_dbc sensor_peak_ua f_osc_mhz phase_err_deg}
    set rows {}
    set csv {}
    foreach run $runs {
        set keys [list [dict get $run corner name] [dict get $run variant] [dict get $run code]]
        set remark [steady_remark $run]
        lappend rows [list {*}$keys {*}[lmap name $figures {status_cell $run $name}] $remark]
        lappend csv [list {*}$keys {*}[lmap name $figures {figure $run $name}] \
            [dict get $run status] [dict get $run reason] $remark]
    }
    write_record codes "taphase figures at three codes" \
        [list \
            "The whole taphase macro runs on the bench fixture for 4 us with enable at 100 ns, and the oscillator measurement is taken on the three sensor currents. Besides the design as it is, three copies of the core are run. The variants are:" \
            [sweep::table {Variant Change} $descriptions]] \
        [list \
            Results [list \
                [sweep::table {Corner Variant Code {Start-up (us)} {THD (dBc)} {Sensor peak (uA)} {f (MHz)} {Phase error (deg)} Remark} $rows] \
                "The oscillator measurement accepts any current with 12 crossings and a 1 uA peak. A run is remarked as not steady when its phase error exceeds [format %g $phase_limit_deg] degrees or its start-up is not over [format %g $settle_margin_us] us before the end of the record, because its figures then describe a dying or irregular ring."]] \
        $runs $corners [list corner variant code {*}$figures status reason remark] $csv

    puts "codes: results"
    foreach row $rows {
        puts "  [join $row {  }]"
    }
    return $runs
}

# Run signoff sim and collect the figures and verdicts that it prints. signoff takes only a new
# folder or one of its own, so the log goes beside the folder.
proc signoff_sim {config benches corner jobs folder} {
    set log [open $folder.log w]
    set pipe [open |[list signoff sim $config {*}$benches --corner $corner --samples 0 -j $jobs --out $folder 2>@1] r]
    set printed [dict create]
    set judged [dict create]
    while {[gets $pipe line] >= 0} {
        puts $log $line
        puts "  $line"
        flush stdout
        if {[regexp {^(\S+) (\S+): (\S+=.*)$} $line -> bench where text] && $where eq $corner} {
            foreach {-> figure value} [regexp -all -inline {(\w+)=([^,\s]+)} $text] {
                dict set printed $bench $figure $value
            }
        } elseif {[regexp {^row (\S+), ([^:]+): .* at (\S+)$} $line -> row status where] && $where eq $corner} {
            dict set judged $row $status
        }
    }
    close $log

    # Take the exit status, or the way signoff ended
    set code 0
    if {[catch {close $pipe} message options]} {
        lassign [dict get $options -errorcode] kind - code
        if {$kind ne "CHILDSTATUS"} {
            set code "$kind ($message)"
        }
    }
    return [list $code $printed $judged]
}

# Shortest benches at the crossing corners, through signoff sim
proc run_crossings {options} {
    global crossings_config
    set names [dict get $options -corners]
    if {[llength $names] == 0} {
        set names [lmap corner [dict get [sweep::toml $crossings_config] corner] {dict get $corner name}]
    }
    set corners [sweep::corners $names $crossings_config]
    set benches [dict get $options -benches]
    set base [file join $sweep::root build sweep crossings]
    file delete -force $base
    file mkdir $base
    set results {}
    set missed_rows {}

    # Map each row of the configuration to its figure and limit. A row that names its own corners
    # (the typical ones) is left out, because signoff sim applies every row at the corner it is given.
    set rows_of [dict create]
    set figure_of [dict create]
    set limit_of [dict create]
    set typical_rows {}
    foreach spec [dict get [sweep::configuration $crossings_config] spec] {
        if {[dict exists $spec corners]} {
            lappend typical_rows [dict get $spec name]
            continue
        }
        dict lappend rows_of [dict get $spec figure] [dict get $spec name]
        dict set figure_of [dict get $spec name] [dict get $spec figure]
        set bounds {}
        foreach {key word} {min "at least" max "at most"} {
            if {[dict exists $spec $key]} {
                lappend bounds "$word [dict get $spec $key]"
            }
        }
        dict set limit_of [dict get $spec name] [join $bounds ", "]
    }

    # Run every bench at one corner at a time
    set runs {}
    foreach corner $corners {
        set name [dict get $corner name]
        puts "crossings: [sweep::corner_label $corner]: [join $benches {, }]"
        lassign [signoff_sim $crossings_config $benches $name [dict get $options -jobs] [file join $base $name]] \
            code printed judged
        set silent [lmap bench $benches {expr {[dict exists $printed $bench] ? [continue] : $bench}}]
        set run [dict create run $name corner $corner status ok reason ""]
        if {![string is integer -strict $code] || $code > 1} {
            dict set run status failed
            dict set run reason "signoff sim exit $code"
        } elseif {[llength $silent] > 0} {
            dict set run status "no figures"
            dict set run reason "[join $silent {, }] printed no figures"
        }
        lappend runs $run

        # Tabulate every figure beside the rows that judge it, and add the judged figures not printed
        foreach bench $benches {
            set figures {}
            if {[dict exists $printed $bench]} {
                set figures [dict get $printed $bench]
            }
            dict for {row verdict} $judged {
                if {[dict exists $figure_of $row] && [regexp "^$bench\\.(\\w+)\$" [dict get $figure_of $row] -> figure]
                    && ![dict exists $figures $figure]} {
                    dict set figures $figure none
                }
            }
            dict for {figure value} $figures {
                set rows [expr {[dict exists $rows_of $bench.$figure] ? [dict get $rows_of $bench.$figure] : {}}]
                set rows [lmap row $rows {expr {[dict exists $judged $row] ? $row : [continue]}}]
                if {[llength $rows] == 0} {
                    lappend results [list $bench $name $figure $value "" "" ""]
                }
                foreach row $rows {
                    set status [dict get $judged $row]
                    set limit [dict get $limit_of $row]
                    lappend results [list $bench $name $figure $value $row $limit $status]
                    if {![string match met* $status]} {
                        lappend missed_rows [list $row $name $bench.$figure $value $limit $status]
                    }
                }
            }
        }
    }

    set missed_text "Every row was met at every crossing corner."
    if {[llength [lmap run $runs {expr {[dict get $run status] eq "ok" ? [continue] : 1}}]] > 0} {
        set missed_text "Every row that was judged was met, but the runs under Failed runs did not finish."
    }
    if {[llength $missed_rows] > 0} {
        set missed_text [sweep::table {Row Corner Figure Value Limit Status} $missed_rows]
    }

    write_record crossings "taphase at the crossing corners" \
        [list "The shortest bench of each block runs once at the corners that cross the specification's ranges, outside CI: the slow process at the high supply and 85 C, the fast process at the low supply and -20 C, and the resistors and MIM capacitors at the opposite extreme of the transistors. The corners are those of $crossings_config, which adds them to the sign-off configuration, and every run is a `signoff sim` with the mismatch rows left out, on the netlists that sign-off uses (the drawn stage as extracted, the other cells as schematics). Each figure is listed as signoff printed it, beside every row that judges it and the verdict of signoff. The rows that hold at the typical corner alone ([join $typical_rows {, }]) are not applied here."] \
        [list \
            Results [list [sweep::table {Bench Corner Figure Value Row Limit Status} $results]] \
            "Rows not met" [list $missed_text]] \
        $runs $corners {bench corner figure value row limit status} $results

    puts "crossings: rows not met"
    foreach row $missed_rows {
        puts "  [join $row {  }]"
    }
    if {[llength $missed_rows] == 0} {
        puts "  none"
    }
    return $runs
}

# Parse the command line
set command_name [lindex $argv 0]
if {![dict exists $defaults $command_name]} {
    puts stderr $usage
    exit 2
}
set options [dict merge {-jobs 6 -out runs} [dict get $defaults $command_name]]
foreach {option value} [lrange $argv 1 end] {
    if {![dict exists $options $option] || $value eq ""} {
        puts stderr "sweep.tcl: bad option $option\n$usage"
        exit 2
    }
    dict set options $option $value
}
if {![string is integer -strict [dict get $options -jobs]] || [dict get $options -jobs] < 1} {
    puts stderr "sweep.tcl: -jobs takes a positive integer"
    exit 2
}
set command "tclsh sweeps/sweep.tcl $argv"

# Refuse a record in runs/ that no commit names
set out_folder [file normalize [file join $sweep::root [dict get $options -out]]]
lassign [sweep::source_state] commit changed
set source_text [sweep::source_text]
if {$out_folder eq [file normalize [file join $sweep::root runs]] && ($commit eq "" || [llength $changed] > 0)} {
    if {$commit eq ""} {
        puts stderr "sweep.tcl: runs/ takes records made from a commit, and the tree has none"
    } else {
        puts stderr "sweep.tcl: runs/ takes records made from a commit, and these tracked files differ from $commit:"
        foreach file $changed {
            puts stderr "  $file"
        }
    }
    puts stderr "Commit them, or give -out FOLDER for a record outside runs/."
    exit 1
}
puts "$command_name: source $source_text, records in $out_folder"

# Run the sweep
set started [clock seconds]
if {[catch {run_$command_name $options} runs]} {
    puts stderr "sweep.tcl: $runs"
    exit 1
}
puts "$command_name: [expr {[clock seconds] - $started}] s, records in $out_folder/$command_name.md and $command_name.csv"
set failures [llength [lmap run $runs {expr {[dict get $run status] eq "failed" ? 1 : [continue]}}]]
if {$failures > 0} {
    puts stderr "$command_name: $failures runs could not be simulated"
    exit 1
}
