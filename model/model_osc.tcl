#!/usr/bin/env tclsh
# taphase model at one code

set model_dir [file dirname [file normalize [info script]]]
source [file join [file dirname $model_dir] meas taphase_meas.tcl]
source [file join $model_dir fit.tcl]

namespace eval model_osc {
    variable osdi [file join [file dirname $::model_dir] build model taphase.osdi]
}

# Model deck: the macro's model on the benches' electrodes, en rising at 100 ns
proc model_osc::deck {card osdi vdd temp code stop} {
    set lines [list "taphase model at code $code" \
        ".param vdd=$vdd" \
        ".temp $temp" \
        ".include $card" \
        "vdd vdda 0 {vdd}" \
        "ven en 0 pwl(0 0 99.5n 0 100.5n {vdd})"]
    foreach level [fit::code_levels $code $vdd] bit {6 5 4 3 2 1 0} {
        lappend lines "vcode$bit code$bit 0 $level"
    }
    lappend lines \
        "ndut vdda 0 en code6 code5 code4 code3 code2 code1 code0 iout_p0 iout_p1 iout_p2 iout_n0 iout_n1 iout_n2 clk_osc $fit::model_name" \
        "relectrode0 iout_p0 electrode0 10k" \
        "celectrode0 electrode0 ground0 1p" \
        "vsense0 ground0 0 0.9" \
        "relectrode1 iout_p1 electrode1 10k" \
        "celectrode1 electrode1 ground1 1p" \
        "vsense1 ground1 0 0.9" \
        "relectrode2 iout_p2 electrode2 10k" \
        "celectrode2 electrode2 ground2 1p" \
        "vsense2 ground2 0 0.9" \
        "vsense_n0 iout_n0 0 0.9" \
        "vsense_n1 iout_n1 0 0.9" \
        "vsense_n2 iout_n2 0 0.9" \
        "cload clk_osc 0 5f" \
        ".control" \
        "pre_osdi $osdi" \
        "save v(en) v(clk_osc) i(vsense0) i(vsense1) i(vsense2) @ndut\[ring0\] @ndut\[agc0\]" \
        "tran 0.2n $stop 0 0.2n" \
        "let clk_fraction = v(clk_osc)/$vdd" \
        "let ring0 = @ndut\[ring0\]" \
        "let agc0 = @ndut\[agc0\]" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata model_osc.dat clk_fraction i(vsense0) i(vsense1) i(vsense2) v(en) ring0 agc0" \
        ".endc" ".end"
    return [join $lines \n]
}

# Run the model at one code and return its figures
proc model_osc::run {card header code work {stop 6e-6} {cycles 40}} {
    variable osdi
    if {![file isfile $osdi]} {
        error "$osdi: no such file (make model)"
    }
    set corner [fit::corner $header]
    set vdd [dict get $corner vdd]
    file mkdir $work
    set channel [open [file join $work .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa"
    close $channel
    set channel [open [file join $work model_osc.sp] w]
    puts $channel [deck [file normalize $card] $osdi $vdd [dict get $corner temp] $code $stop]
    close $channel
    if {[catch {exec -ignorestderr sh -c "cd '$work' && ngspice -b model_osc.sp > model_osc.log 2>&1"} message]} {
        error "model_osc.sp: ngspice failed ($message), see [file join $work model_osc.log]"
    }
    set data [meas::read_wrdata [file join $work model_osc.dat]]
    set times [meas::scale $data]
    set frequency [meas::frequency $times [meas::column $data clk_fraction] 0.5 $cycles]
    set currents [meas::analyze_currents $data {i(vsense0) i(vsense1) i(vsense2)} -cycles 10 \
        -min_peak 1e-6 -enable v(en) -enable_high $vdd]
    set ring [meas::window_stats $times [meas::column $data ring0] \
        [expr {[lindex $times end] - 1e-6}] [lindex $times end]]
    set control [meas::window_stats $times [meas::column $data agc0] \
        [expr {[lindex $times end] - 1e-6}] [lindex $times end]]
    return [list \
        f_model_mhz [expr {$frequency * 1e-6}] \
        sensor_peak_ua [expr {[dict get $currents sensor_peak] * 1e6}] \
        startup_us [expr {[dict get $currents startup] * 1e6}] \
        ring_swing_mv [expr {1e3 * ([dict get $ring max] - [dict get $ring min])}] \
        vagc0_v [dict get $control mean]]
}

proc model_osc::main {arguments} {
    set defaults {-card {} -header {} -code 64 -work build/model/osc -stop 6e-6 -cycles 40}
    set options $defaults
    foreach {option value} $arguments {
        if {![dict exists $defaults $option]} {
            puts stderr "model_osc.tcl: unknown option $option"
            puts stderr "usage: model_osc.tcl -card FILE -header FILE ?-code N? ?-work DIR? ?-stop S? ?-cycles N?"
            return 2
        }
        dict set options $option $value
    }
    foreach name {-card -header} {
        if {[dict get $options $name] eq ""} {
            puts stderr "model_osc.tcl: $name must be given"
            return 2
        }
    }
    set code [dict get $options -code]
    if {![string is integer -strict $code] || $code < 0 || $code > 127} {
        puts stderr "model_osc.tcl: -code must be 0 to 127"
        return 2
    }
    puts "model: code $code, [dict get $options -stop] s from en"
    try {
        set figures [run [dict get $options -card] [dict get $options -header] $code \
            [dict get $options -work] [dict get $options -stop] [dict get $options -cycles]]
        puts [meas::format_figures $figures]
    } on error message {
        puts stderr "model_osc.tcl: $message"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [model_osc::main $argv]
}
