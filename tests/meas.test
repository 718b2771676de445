# taphase measurement tests

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {pass body error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root [file dirname $here]
source [file join $root meas taphase_meas.tcl]

set currents {i(vsense0) i(vsense1) i(vsense2)}
set reversed {i(vsense2) i(vsense1) i(vsense0)}
set no_loops {-ring {} -a-nodes {} -vmid {} -clk {}}

# Compare a number against an expected value
proc within {value expected tolerance} {
    if {![string is double -strict $value]} {
        return "not a number: $value"
    }
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected +/- $tolerance"
}

# Compare a list of numbers element by element
proc all_within {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return "got $values, expected $expected"
    }
    foreach value $values wanted $expected {
        set verdict [within $value $wanted $tolerance]
        if {$verdict ne "ok"} {
            return "$verdict (in $values)"
        }
    }
    return ok
}

# Read a case once
proc load {name} {
    global cases loaded
    if {![info exists loaded($name)]} {
        set loaded($name) [meas::read_wrdata [file join $cases $name]]
    }
    return $loaded($name)
}

# Analyse the three currents of a case
proc analyse {name {names {}} args} {
    global currents
    if {$names eq ""} {
        set names $currents
    }
    return [meas::analyze_currents [load $name] $names -min_peak 1e-6 {*}$args]
}

# Run a script, capturing stdout, stderr and the exit status
proc run {script args} {
    global root
    lassign [chan pipe] error_read error_write
    set pipe [open |[list [info nameofexecutable] [file join $root meas $script] {*}$args 2>@ $error_write] r]
    close $error_write
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set errors [read $error_read]
    close $error_read
    return [dict create status $status stdout $output stderr $errors]
}

# Collect "name = number" lines, counting repeats
proc figures {text} {
    set result [dict create]
    foreach line [split [string trim $text] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict lappend result $name $value
        }
    }
    return $result
}

# Reading wrdata files

test read-1.1 {header and rows of a uniform case} -body {
    set data [load osc_ideal.txt]
    list [dict get $data names] [dict get $data rows]
} -result {{time i(vsense0) i(vsense1) i(vsense2) v(en) v(iout_p0) v(iout_p1) v(iout_p2)} 2001}

test read-1.2 {skew case has variable time steps} -body {
    set times [meas::scale [load osc_skew.txt]]
    set steps [lmap a [lrange $times 0 end-1] b [lrange $times 1 end] {expr {$b - $a}}]
    list [expr {[tcl::mathfunc::min {*}$steps] < 0.5e-9}] [expr {[tcl::mathfunc::max {*}$steps] > 1.5e-9}]
} -result {1 1}

test read-1.3 {columns are found without regard to case} -body {
    llength [meas::column [load osc_ideal.txt] I(VSENSE1)]
} -result 2001

test read-2.1 {missing file is an error} -body {
    meas::read_wrdata [file join $cases no_such_case.txt]
} -returnCodes error -match glob -result {*no such file*}

test read-2.2 {empty file is an error} -body {
    meas::read_wrdata [file join $cases empty.txt]
} -returnCodes error -match glob -result {*empty file*}

test read-2.3 {garbled field is an error naming its line} -body {
    meas::read_wrdata [file join $cases osc_garbled.txt]
} -returnCodes error -match glob -result {*line 402: garbled field "2.5e-0x6"*}

test read-2.4 {short row is an error} -body {
    meas::read_wrdata [file join $cases osc_mismatch.txt]
} -returnCodes error -match glob -result {*line 302: 7 fields, header has 8*}

test read-2.5 {single row is an error} -body {
    meas::read_wrdata [file join $cases osc_one_row.txt]
} -returnCodes error -match glob -result {*1 data rows, at least 2 needed*}

test read-2.6 {unknown column is an error} -body {
    meas::column [load osc_ideal.txt] v(missing)
} -returnCodes error -match glob -result {*no column "v(missing)"*}

test read-3.1 {complex vectors pair their real and imaginary columns} -body {
    set data [load servo_loops.txt]
    lassign [meas::complex_column $data T_NODE] real imaginary
    list [llength [meas::scale $data]] [llength $real] [within [lindex $imaginary 0] -399.9996 1e-3] \
        [llength [meas::column $data mag_node]]
} -result {251 251 ok 251}

test read-3.2 {complex column read as real is an error} -body {
    meas::column [load servo_loops.txt] t_node
} -returnCodes error -match glob -result {*column "t_node" is complex*}

test read-3.3 {real column read as complex is an error} -body {
    meas::complex_column [load servo_loops.txt] mag_node
} -returnCodes error -match glob -result {*column "mag_node" is real*}

test read-3.4 {repeated scale without wr_singlescale is an error} -body {
    meas::read_wrdata [file join $cases servo_multiscale.txt]
} -returnCodes error -match glob -result {*column "frequency" repeats (write with wr_singlescale)}

# Numeric core

test core-1.1 {rising crossings only, interpolated} -body {
    meas::crossings {0 1 2 3 4 5} {-1 1 -1 1 -1 1} 0.0
} -result {0.5 2.5 4.5}

test core-1.2 {crossing interpolation is linear} -body {
    meas::crossings {0 1 2} {0.0 0.2 1.0} 0.6
} -result {1.5}

test core-1.3 {hysteresis ignores a small dip} -body {
    meas::crossings {0 1 2 3 4 5 6} {-1 1 -0.05 1 -1 1 1} 0.0 0.1
} -result {0.5 4.5}

test core-1.4 {resample of a ramp on a variable grid} -body {
    all_within [meas::resample {0 0.3 1 2.5 4} {0 0.6 2 5 8} 0 4 8] {0 1 2 3 4 5 6 7} 1e-12
} -result ok

test core-1.5 {window mean weighs time, not samples} -body {
    within [dict get [meas::window_stats {0 1 1.1 1.2 4} {0 0 10 0 0} 0 4] mean] 0.25 1e-12
} -result ok

test core-1.6 {parabola vertex between samples} -body {
    within [meas::vertex 0 1 3 -4 -1 -4] -0.625 1e-12
} -result ok

test core-1.7 {wrap into 0 to 360} -body {
    lmap angle {-90 0 360 725 -360} {meas::wrap360 $angle}
} -result {270.0 0.0 0.0 5.0 0.0}

test core-1.8 {lags of a reversed set are 240} -body {
    list [meas::phase_lags {0 -120 -240}] [meas::phase_lags {-240 -120 0}]
} -result {{120.0 120.0 120.0} {240.0 240.0 240.0}}

test core-1.9 {DFT amplitude and phase sign} -body {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    for {set index 0} {$index <= 1000} {incr index} {
        set t [expr {$index * 1e-9}]
        lappend times $t
        lappend values [expr {3.0 * cos(2.0 * $pi * 10e6 * $t + $pi / 6.0)}]
    }
    lassign [lindex [meas::spectrum $times $values 0 1e-6 10 1] 0] amplitude phase
    list [within $amplitude 3.0 0.01] [within $phase 30.0 0.05]
} -result {ok ok}

test core-1.10 {THD of a 5 % third harmonic} -body {
    within [meas::thd_dbc {{1.0 0} {0.0 0} {0.05 0} {0.0 0}}] -26.0206 1e-4
} -result ok

# Loop helpers

test core-2.1 {clock frequency over a window} -body {
    set data [load clk_17p3.txt]
    set period [expr {1.0 / 17.3e6}]
    within [meas::window_frequency [meas::scale $data] [meas::column $data v(clk_osc)] 0.9 \
        0.5e-6 [expr {0.5e-6 + 10 * $period}] $period] 17.3e6 2e3
} -result ok

test core-2.2 {clock past its record stops toggling} -body {
    set data [load clk_17p3.txt]
    set period [expr {1.0 / 17.3e6}]
    meas::window_frequency [meas::scale $data] [meas::column $data v(clk_osc)] 0.9 1.2e-6 2.0e-6 $period
} -returnCodes error -match glob -result {*(stops toggling)}

test core-2.3 {flat clock does not toggle} -body {
    meas::window_frequency {0 1e-6 2e-6} {0 0 0} 0.9 0.5e-6 1.5e-6 50e-9
} -returnCodes error -match glob -result {0 rising crossings of 0.9 *(does not toggle)}

test core-2.4 {cycle peaks on each side of an amplitude step} -body {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    for {set index 0} {$index <= 240} {incr index} {
        lappend times $index
        set amplitude [expr {$index < 120 ? 1.0 : 2.0}]
        lappend values [expr {$amplitude * sin(2.0 * $pi * ($index + 10) / 40.0)}]
    }
    set cycles [meas::cycle_peaks $times $values 0.0 0.1]
    set steady [lmap index {0 1 3 4} {lindex $cycles $index 2}]
    list [llength $cycles] [lrange [lindex $cycles 0] 0 1] [all_within $steady {1 1 2 2} 1e-3]
} -result {5 {30.0 70.0} ok}

test core-2.5 {margin of a loop with a pole at its crossing} -body {
    set frequencies {0.5 1.0 2.0}
    set real {}
    set imaginary {}
    foreach f $frequencies {
        # T = 2 / (j f (1 + j f)) crosses near f = 1.25
        set denominator [expr {$f * (1.0 + $f ** 2)}]
        lappend real [expr {-2.0 * $f / $denominator}]
        lappend imaginary [expr {-2.0 / $denominator}]
    }
    set margin [meas::loop_margin $frequencies $real $imaginary]
    list [expr {[dict get $margin ugf] > 1.0 && [dict get $margin ugf] < 2.0}] \
        [expr {[dict get $margin pm] > 20.0 && [dict get $margin pm] < 45.0}]
} -result {1 1}

test core-2.6 {phase is unwrapped through -180 degrees} -body {
    # Phase -170, -190 and -210 degrees with |T| falling through 1 between the last two
    set degrees [expr {acos(-1.0) / 180.0}]
    set real {}
    set imaginary {}
    foreach angle {-170 -190 -210} magnitude {4.0 2.0 0.5} {
        lappend real [expr {$magnitude * cos($angle * $degrees)}]
        lappend imaginary [expr {$magnitude * sin($angle * $degrees)}]
    }
    set margin [meas::loop_margin {1 2 4} $real $imaginary]
    list [within [dict get $margin ugf] [expr {2.0 ** 1.5}] 1e-9] [within [dict get $margin pm] -20.0 1e-9]
} -result {ok ok}

test core-2.7 {loop gain that never falls through 1 is an error} -body {
    meas::loop_margin {1 2 4} {0.5 0.4 0.2} {0 -0.1 -0.2}
} -returnCodes error -match glob -result {|T| does not fall through 1*}

# Ideal three-phase set

test ideal-1.1 {frequency is 20 MHz} -body {
    within [dict get [analyse osc_ideal.txt] frequency] 20e6 1e3
} -result ok

test ideal-1.2 {peak is 20 uA, not peak-to-peak} -body {
    all_within [dict get [analyse osc_ideal.txt] peaks] {20e-6 20e-6 20e-6} 0.02e-6
} -result ok

test ideal-1.3 {lags are 120 degrees} -body {
    all_within [dict get [analyse osc_ideal.txt] lags] {120 120 120} 0.01
} -result ok

test ideal-1.4 {phase and amplitude errors are near zero} -body {
    set result [analyse osc_ideal.txt]
    list [within [dict get $result phase_err_deg] 0 0.01] [within [dict get $result amp_err_pct] 0 0.05]
} -result {ok ok}

test ideal-1.5 {THD is very low} -body {
    expr {[dict get [analyse osc_ideal.txt] thd_dbc] < -80}
} -result 1

test ideal-1.6 {reversed order shows 120 degrees of error} -body {
    set result [analyse osc_ideal.txt $reversed]
    list [all_within [dict get $result lags] {240 240 240} 0.01] [within [dict get $result phase_err_deg] 120 0.01]
} -result {ok ok}

test ideal-1.7 {peak over the last cycles} -body {
    within [meas::peak [meas::scale [load osc_ideal.txt]] [meas::column [load osc_ideal.txt] i(vsense1)]] 20e-6 0.02e-6
} -result ok

# Phase skew on variable steps

test skew-1.1 {lags follow 0, 121.5, 238 degrees} -body {
    all_within [dict get [analyse osc_skew.txt] lags] {121.5 116.5 122.0} 0.02
} -result ok

test skew-1.2 {worst phase error is 3.5 degrees} -body {
    within [dict get [analyse osc_skew.txt] phase_err_deg] 3.5 0.02
} -result ok

test skew-1.3 {swapped order is caught} -body {
    set result [analyse osc_skew.txt $reversed]
    list [all_within [dict get $result lags] {243.5 238.5 238.0} 0.02] \
        [within [dict get $result phase_err_deg] 123.5 0.02]
} -result {ok ok}

test skew-1.4 {frequency on variable steps} -body {
    within [dict get [analyse osc_skew.txt] frequency] 20e6 2e3
} -result ok

# Unequal amplitudes on a DC offset

test unequal-1.1 {peaks are taken about the mean} -body {
    all_within [dict get [analyse osc_unequal.txt] peaks] {19e-6 20e-6 21.5e-6} 0.02e-6
} -result ok

test unequal-1.2 {amplitude error picks 21.5 uA against the mean} -body {
    set result [analyse osc_unequal.txt]
    list [within [dict get $result amp_err_pct] 6.6116 0.01] \
        [within [dict get $result sensor_peak] 20.1667e-6 0.01e-6]
} -result {ok ok}

test unequal-1.3 {amplitude error does not depend on order} -body {
    within [dict get [analyse osc_unequal.txt $reversed] amp_err_pct] 6.6116 0.01
} -result ok

# Third harmonic

test hd3-1.1 {THD of a 5 % third harmonic} -body {
    within [dict get [analyse osc_hd3.txt] thd_dbc] -26.02 0.1
} -result ok

test hd3-1.2 {peak of sin(x) + 0.05 sin(3x) is 0.95} -body {
    all_within [dict get [analyse osc_hd3.txt] peaks] {19e-6 19e-6 19e-6} 0.02e-6
} -result ok

# Start-up

test startup-1.1 {enable crosses 50 % at 100 ns} -body {
    set data [load osc_startup.txt]
    within [meas::edge_time [meas::scale $data] [meas::column $data v(en)] 0.9] 100e-9 1e-9
} -result ok

test startup-1.2 {settling to 90 % takes tau ln(10)} -body {
    within [dict get [analyse osc_startup.txt {} -enable v(en) -enable_high 1.8] startup] 0.6908e-6 0.05e-6
} -result ok

test startup-1.3 {numeric enable time gives the same start-up} -body {
    set by_column [dict get [analyse osc_startup.txt {} -enable v(en)] startup]
    set by_time [dict get [analyse osc_startup.txt {} -enable 100e-9] startup]
    within $by_time $by_column 1e-9
} -result ok

test startup-1.4 {every current settles within a period of the envelope} -body {
    all_within [dict get [analyse osc_startup.txt {} -enable 100e-9] startups] {0.6908e-6 0.6908e-6 0.6908e-6} 0.05e-6
} -result ok

test startup-1.5 {steady oscillation settles within one period} -body {
    expr {[dict get [analyse osc_ideal.txt {} -enable v(en)] startup] < 0.05e-6}
} -result 1

# Dead waveforms

test dead-1.1 {noise below the peak limit is an error} -body {
    analyse osc_dead.txt
} -returnCodes error -match glob -result {i(vsense0): peak * below 1e-6 (no oscillation)}

test dead-1.2 {oscillation that stops is an error} -body {
    analyse osc_stall.txt
} -returnCodes error -match glob -result {i(vsense0): *no oscillation*}

test dead-1.3 {too few cycles is an error} -body {
    meas::cycle_span {0 1 2 3 4 5 6} {-1 1 -1 1 -1 1 -1}
} -returnCodes error -match glob -result {3 rising crossings, at least 12 needed*}

# Pin voltages

test pins-1.1 {pin DC, min and max over the analysed cycles} -body {
    set result [analyse osc_ideal.txt]
    set stats [meas::column_stats [load osc_ideal.txt] v(iout_p1) {*}[dict get $result window]]
    list [within [dict get $stats mean] 0.9 1e-4] [within [dict get $stats min] 0.85 0.2e-3] \
        [within [dict get $stats max] 0.95 0.2e-3]
} -result {ok ok ok}

# Clock frequency

test freq-1.1 {square-ish clock at 17.3 MHz} -body {
    set data [load clk_17p3.txt]
    within [meas::frequency [meas::scale $data] [meas::column $data v(clk_osc)] 0.9 10] 17.3e6 1e3
} -result ok

test freq-1.2 {too few edges is an error} -body {
    set data [load clk_17p3.txt]
    meas::frequency [meas::scale $data] [meas::column $data v(clk_osc)] 0.9 30
} -returnCodes error -match glob -result {25 rising edges across 0.9, at least 32 needed}

# osc.tcl

set osc_names {startup_us phase_err_deg amp_err_pct thd_dbc sensor_peak_ua f_osc_mhz
    pin0_dc_v pin0_min_v pin0_max_v pin1_dc_v pin1_min_v pin1_max_v pin2_dc_v pin2_min_v pin2_max_v}

test osc-1.1 {every figure once, in units} -body {
    set run [run osc.tcl [file join $cases osc_ideal.txt] {*}$no_loops]
    set values [figures [dict get $run stdout]]
    set problems {}
    foreach name $osc_names {
        if {![dict exists $values $name] || [llength [dict get $values $name]] != 1} {
            lappend problems $name
        }
    }
    list [dict get $run status] [dict size $values] $problems \
        [within [dict get $values sensor_peak_ua] 20.0 0.02] \
        [within [dict get $values f_osc_mhz] 20.0 0.001] \
        [within [dict get $values pin2_dc_v] 1.0 1e-4] \
        [within [dict get $values pin0_max_v] 0.85 0.2e-3]
} -result {0 15 {} ok ok ok ok}

test osc-1.2 {start-up and THD on the command line} -body {
    set values [figures [dict get [run osc.tcl [file join $cases osc_startup.txt] {*}$no_loops] stdout]]
    set hd3 [figures [dict get [run osc.tcl [file join $cases osc_hd3.txt] {*}$no_loops] stdout]]
    list [within [dict get $values startup_us] 0.6908 0.05] [within [dict get $hd3 thd_dbc] -26.02 0.1]
} -result {ok ok}

test osc-1.3 {swapped currents on the command line} -body {
    set run [run osc.tcl [file join $cases osc_skew.txt] -currents $reversed -pins {} {*}$no_loops]
    set values [figures [dict get $run stdout]]
    list [dict get $run status] [dict size $values] [within [dict get $values phase_err_deg] 123.5 0.02]
} -result {0 6 ok}

test osc-1.4 {amplitude error on the command line} -body {
    set values [figures [dict get [run osc.tcl [file join $cases osc_unequal.txt] -en 100e-9 {*}$no_loops] stdout]]
    list [within [dict get $values amp_err_pct] 6.6116 0.01] [within [dict get $values sensor_peak_ua] 20.1667 0.01]
} -result {ok ok}

test osc-1.6 {suffix names the figures of one run among several} -body {
    set run [run osc.tcl [file join $cases osc_unequal.txt] -en 100e-9 -pins {} -suffix _code0 {*}$no_loops]
    set values [figures [dict get $run stdout]]
    list [dict get $run status] [dict size $values] [dict exists $values sensor_peak_ua] \
        [within [dict get $values sensor_peak_ua_code0] 20.1667 0.01]
} -result {0 6 0 ok}

test osc-1.5 {undamaged short case passes} -body {
    dict get [run osc.tcl [file join $cases osc_short.txt] {*}$no_loops] status
} -result 0

foreach {number name pattern} {
    2.1 no_such_case.txt {*no such file*}
    2.2 empty.txt {*empty file*}
    2.3 osc_garbled.txt {*line 402: garbled*}
    2.4 osc_mismatch.txt {*line 302*}
    2.5 osc_one_row.txt {*at least 2 needed*}
    2.6 osc_dead.txt {*no oscillation*}
    2.7 osc_stall.txt {*no oscillation*}
} {
    test osc-$number "$name fails with no figures" -body {
        set run [run osc.tcl [file join $cases $name]]
        list [expr {[dict get $run status] != 0}] [dict get $run stdout] \
            [string match $pattern [dict get $run stderr]]
    } -result {1 {} 1}
}

test osc-2.8 {unknown option fails with no figures} -body {
    set run [run osc.tcl [file join $cases osc_ideal.txt] -bogus 1]
    list [expr {[dict get $run status] != 0}] [dict get $run stdout]
} -result {1 {}}

# osc.tcl on the ring nodes, vmid, clock and loop controls

test osc-3.1 {ring, DC, clock and loop control figures} -body {
    set run [run osc.tcl [file join $cases osc_loops.txt]]
    set values [figures [dict get $run stdout]]
    list [dict get $run status] [dict size $values] \
        [within [dict get $values ring_thd_dbc] -26.92 0.1] \
        [within [dict get $values a_dc_err_mv] 7.0 0.01] \
        [within [dict get $values pin_dc_err_mv] 100.0 0.01] \
        [within [dict get $values clk_err_pct] 0.0 0.001] \
        [within [dict get $values vagc0_v] 0.6 1e-6] \
        [within [dict get $values vagc2_v] 0.75 1e-5] \
        [dict exists $values vagc1_v]
} -result {0 21 ok ok ok ok ok ok 0}

test osc-3.2 {clock at 20.1 MHz reads 0.5 % off} -body {
    set run [run osc.tcl [file join $cases osc_loops.txt] -clk v(clk_fast)]
    list [dict get $run status] [within [dict get [figures [dict get $run stdout]] clk_err_pct] 0.5 0.01]
} -result {0 ok}

test osc-3.3 {ring and a nodes named on the command line} -body {
    set run [run osc.tcl [file join $cases osc_loops.txt] -ring {v(xdut.a1) v(xdut.a2)} \
        -a-nodes {v(xdut.a0) v(xdut.a1)} -clk v(clk_osc) -clk-level 1.2]
    set values [figures [dict get $run stdout]]
    list [dict get $run status] [expr {[dict get $values ring_thd_dbc] < -60}] \
        [within [dict get $values a_dc_err_mv] 5.0 0.01] [within [dict get $values clk_err_pct] 0.0 0.001]
} -result {0 1 ok ok}

test osc-3.4 {empty vmid leaves both DC figures out} -body {
    set run [run osc.tcl [file join $cases osc_loops.txt] -vmid {} -suffix _x]
    set values [figures [dict get $run stdout]]
    list [dict get $run status] [dict size $values] [dict exists $values a_dc_err_mv_x] \
        [dict exists $values pin_dc_err_mv_x] [dict exists $values ring_thd_dbc_x] [dict exists $values vagc2_v_x]
} -result {0 19 0 0 1 1}

test osc-3.5 {empty pins leave pin_dc_err_mv out} -body {
    set values [figures [dict get [run osc.tcl [file join $cases osc_loops.txt] -pins {}] stdout]]
    list [dict size $values] [dict exists $values pin_dc_err_mv] [dict exists $values a_dc_err_mv]
} -result {11 0 1}

foreach {number arguments pattern} {
    4.1 {-clk v(clk_stuck)} {*v(clk_stuck): 0 rising crossings of 0.9 *(does not toggle)*}
    4.2 {-clk v(clk_stop)} {*v(clk_stop): rising crossings of 0.9 only from *(stops toggling)*}
    4.3 {-clk v(clk_osc) -clk-level 2.5} {*v(clk_osc): 0 rising crossings of 2.5 *(does not toggle)*}
    4.4 {-vmid v(vmid)} {*no column "v(vmid)"*}
    4.5 {-a-nodes {v(xdut.a0) v(xdut.a3)}} {*no column "v(xdut.a3)"*}
    4.6 {-ring {v(xdut.vagc0) v(xdut.vagc0)}} {*v(xdut.vagc0) - v(xdut.vagc0): no fundamental*}
} {
    test osc-$number "osc_loops.txt with $arguments fails with no figures" -body {
        set run [run osc.tcl [file join $cases osc_loops.txt] {*}$arguments]
        list [dict get $run status] [dict get $run stdout] [string match $pattern [dict get $run stderr]]
    } -result {1 {} 1}
}

test osc-4.7 {default columns missing from the file fail} -body {
    set run [run osc.tcl [file join $cases osc_ideal.txt]]
    list [dict get $run status] [dict get $run stdout] \
        [string match {*no column "v(xdut.a0)"*} [dict get $run stderr]]
} -result {1 {} 1}

foreach {number arguments} {
    4.8 {-ring v(xdut.a0)}
    4.9 {-clk-level high}
} {
    test osc-$number "$arguments is a command line error" -body {
        set run [run osc.tcl [file join $cases osc_loops.txt] {*}$arguments]
        list [dict get $run status] [dict get $run stdout]
    } -result {2 {}}
}

# freq.tcl

test freq-2.1 {clock frequency on the command line} -body {
    set run [run freq.tcl [file join $cases clk_17p3.txt] -column v(clk_osc) -name f_code0_mhz -level 0.9]
    set values [figures [dict get $run stdout]]
    list [dict get $run status] [dict keys $values] [llength [split [string trim [dict get $run stdout]] \n]] \
        [within [dict get $values f_code0_mhz] 17.3 0.001]
} -result {0 f_code0_mhz 1 ok}

test freq-2.2 {too few edges fails with no figures} -body {
    set run [run freq.tcl [file join $cases clk_17p3.txt] -column v(clk_osc) -name f_code0_mhz -level 0.9 -cycles 30]
    list [expr {[dict get $run status] != 0}] [dict get $run stdout]
} -result {1 {}}

test freq-2.3 {level above the swing fails with no figures} -body {
    set run [run freq.tcl [file join $cases clk_17p3.txt] -column v(clk_osc) -name f_code0_mhz -level 2.5]
    list [expr {[dict get $run status] != 0}] [dict get $run stdout]
} -result {1 {}}

test freq-2.4 {missing -level fails} -body {
    set run [run freq.tcl [file join $cases clk_17p3.txt] -column v(clk_osc) -name f_code0_mhz]
    list [expr {[dict get $run status] != 0}] [dict get $run stdout]
} -result {1 {}}


# agc.tcl

set steps {0.8e-6 2.8e-6}

test agc-1.1 {exponential approach settles with no overshoot} -body {
    set run [run agc.tcl [file join $cases agc_approach.txt] -steps $steps]
    set values [figures [dict get $run stdout]]
    list [dict get $run status] [dict keys $values] [within [dict get $values agc_overshoot_pct] 0.0 0.05] \
        [within [dict get $values agc_settle_us] 0.520 0.05]
} -result {0 {agc_overshoot_pct agc_settle_us} ok ok}

test agc-1.2 {each current settles by its own final value} -body {
    set result [meas::analyze_steps [load agc_approach.txt] $currents $steps -min_peak 1e-6]
    set stepped [lindex [dict get $result responses] 0]
    set bumped [lindex [dict get $result responses] 1]
    list [all_within [lmap step $stepped {dict get $step settle}] {0.4415e-6 0.4605e-6} 0.05e-6] \
        [all_within [lmap step $stepped {dict get $step final}] {22e-6 20e-6} 0.01e-6] \
        [within [dict get [lindex $stepped 0] before] 20e-6 0.01e-6] \
        [all_within [lmap step $bumped {dict get $step settle}] {0.520e-6 0.520e-6} 0.05e-6]
} -result {ok ok ok ok}

test agc-1.3 {held overshoot of 25 % on variable steps} -body {
    set run [run agc.tcl [file join $cases agc_overshoot.txt] -steps $steps -stage 2]
    set values [figures [dict get $run stdout]]
    list [dict get $run status] [within [dict get $values agc_overshoot_pct] 25.0 0.1] \
        [within [dict get $values agc_settle_us] 0.437 0.05]
} -result {0 ok ok}

test agc-1.4 {currents named on the command line} -body {
    set run [run agc.tcl [file join $cases agc_faults.txt] -steps $steps \
        -currents {i(vsense2) i(vsense1) i(vsense0)} -stage 2]
    set values [figures [dict get $run stdout]]
    list [dict get $run status] [within [dict get $values agc_settle_us] 0.4605 0.05]
} -result {0 ok}

foreach {number name arguments pattern} {
    2.1 agc_approach.txt {-stage 2} {*i(vsense2): changes by * % at the step at 0.8e-6 s, under 2 %*}
    2.2 agc_approach.txt {-steps {0.8e-6 1.7e-6}} {*i(vsense0): 17 whole cycles from the step at 0.8e-6 s to 1.7e-6 s*}
    2.3 agc_approach.txt {-steps {0.8e-6 4.0e-6}} {*i(vsense0): * whole cycles from the step at 4.0e-6 s*}
    2.4 agc_approach.txt {-steps {0.3e-6 2.8e-6}} {*whole cycles before the step at 0.3e-6 s*}
    2.5 agc_approach.txt {-steps {0.8e-6 5e-6}} {*not in order within the record*}
    2.6 agc_approach.txt {-steps {2.8e-6 0.8e-6}} {*not in order within the record*}
    2.7 agc_faults.txt {-currents {i(vsense0) i(dropout) i(vsense2)}} {*i(dropout): no rising crossing from * (stops)*}
    2.8 agc_faults.txt {-currents {i(vsense0) i(vsense1) i(stopped)}} {*i(stopped): no rising crossing after * (stops)*}
    2.9 osc_dead.txt {-steps {0.5e-6 1.2e-6}} {*i(vsense0): *no oscillation*}
    2.10 agc_approach.txt {-stage 3} {*stage 3 names none of the 3 currents*}
    2.11 agc_approach.txt {-min-change-pct 20} {*i(vsense0): changes by 10 % *, under 20 %*}
} {
    test agc-$number "$name with $arguments fails with no figures" -body {
        set run [run agc.tcl [file join $cases $name] -steps $steps {*}$arguments]
        list [dict get $run status] [dict get $run stdout] [string match $pattern [dict get $run stderr]]
    } -result {1 {} 1}
}

test agc-2.12 {amplitude still drifting at the next step is an error} -body {
    # Every current grows by 10 % a microsecond, so the last cycle of each step lies 2 % off.
    set pi [expr {acos(-1.0)}]
    set times {}
    set columns [dict create]
    for {set index 0} {$index <= 4800} {incr index} {
        set t [expr {$index * 1e-9}]
        lappend times $t
        foreach name $currents lag {0 120 240} {
            set x [expr {2.0 * $pi * 20e6 * $t - $lag * $pi / 180.0}]
            dict lappend columns $name [expr {20e-6 * (1.0 + 0.1e6 * $t) * sin($x)}]
        }
    }
    dict set columns time $times
    set data [dict create path drift names [concat time $currents] rows 4801 columns $columns complex {}]
    meas::analyze_steps $data $currents $steps
} -returnCodes error -match glob -result {i(vsense0): not within 1 % of its final value by 2.8e-6 s*}

foreach {number arguments} {
    3.1 {}
    3.2 {-steps 0.8e-6}
    3.3 {-steps {0.8e-6 late}}
    3.4 {-steps {0.8e-6 2.8e-6} -stage -1}
} {
    test agc-$number "agc.tcl $arguments is a command line error" -body {
        set run [run agc.tcl [file join $cases agc_approach.txt] {*}$arguments]
        list [dict get $run status] [dict get $run stdout]
    } -result {2 {}}
}

# servo.tcl

test servo-1.1 {integrator with a pole: closed-form crossing and margin} -body {
    set run [run servo.tcl [file join $cases servo_loops.txt] -loops {node t_node}]
    set values [figures [dict get $run stdout]]
    list [dict get $run status] [dict keys $values] [within [dict get $values node_ugf_khz] 374.583 0.1] \
        [within [dict get $values node_pm_deg] 69.465 0.02]
} -result {0 {node_ugf_khz node_pm_deg} ok ok}

test servo-1.2 {two loops, the second past -180 degrees} -body {
    set run [run servo.tcl [file join $cases servo_loops.txt] -loops {node t_node replica T_REPLICA}]
    set values [figures [dict get $run stdout]]
    list [dict get $run status] [dict size $values] [within [dict get $values replica_ugf_khz] 150.0 0.05] \
        [within [dict get $values replica_pm_deg] -22.620 0.02] [within [dict get $values node_pm_deg] 69.465 0.02]
} -result {0 4 ok ok ok}

foreach {number name loops pattern} {
    2.1 servo_loops.txt {node t_node weak t_weak} {*t_weak: |T| does not fall through 1 from *}
    2.2 servo_loops.txt {node mag_node} {*column "mag_node" is real*}
    2.3 servo_loops.txt {node t_missing} {*no column "t_missing"*}
    2.4 servo_multiscale.txt {node t_node} {*column "frequency" repeats*}
    2.5 osc_ideal.txt {node i(vsense0)} {*column "i(vsense0)" is real*}
} {
    test servo-$number "$name with $loops fails with no figures" -body {
        set run [run servo.tcl [file join $cases $name] -loops $loops]
        list [dict get $run status] [dict get $run stdout] [string match $pattern [dict get $run stderr]]
    } -result {1 {} 1}
}

foreach {number arguments} {
    3.1 {}
    3.2 {-loops node}
    3.3 {-loops {}}
} {
    test servo-$number "servo.tcl $arguments is a command line error" -body {
        set run [run servo.tcl [file join $cases servo_loops.txt] {*}$arguments]
        list [dict get $run status] [dict get $run stdout]
    } -result {2 {}}
}

cleanupTests
