# taphase waveform measurements

package require Tcl 8.6

namespace eval meas {
    # Set the analysis defaults
    variable cycles 10
    variable resample_step 0.25e-9
    variable hysteresis 0.1
    variable settle_fraction 0.9
    variable harmonics 9
}

# Read an ngspice wrdata file (wr_singlescale, wr_vecnames)
proc meas::read_wrdata {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set names {}
    set count 0
    set rows 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        # Take the first non-blank line as the header
        if {$count == 0} {
            set names $fields
            set count [llength $names]
            for {set index 0} {$index < $count} {incr index} {
                set values($index) {}
            }
            continue
        }

        if {[llength $fields] != $count} {
            error "$path line $number: [llength $fields] fields, header has $count"
        }
        set index 0
        foreach field $fields {
            # Refuse letters other than the exponent, because Tcl takes nan and inf as doubles
            if {![string is double -strict $field] || [regexp {[^-+.0-9eE]} $field]} {
                error "$path line $number: garbled field \"$field\""
            }
            lappend values($index) $field
            incr index
        }
        incr rows
    }

    if {$count == 0} {
        error "$path: empty file"
    }
    if {$rows < 2} {
        error "$path: $rows data rows, at least 2 needed"
    }

    # Check the scale
    set previous [lindex $values(0) 0]
    foreach time [lrange $values(0) 1 end] {
        if {$time < $previous} {
            error "$path: [lindex $names 0] decreases at $time"
        }
        set previous $time
    }

    # Pair the two columns of each complex vector, which wrdata writes under one name
    set columns [dict create]
    set complex [dict create]
    set previous {}
    for {set index 0} {$index < $count} {incr index} {
        set name [lindex $names $index]
        set key [string tolower $name]
        if {$key eq $previous && ![dict exists $complex $key]} {
            dict set complex $key [list [dict get $columns $key] $values($index)]
            dict unset columns $key
        } elseif {[dict exists $columns $key] || [dict exists $complex $key]} {
            error "$path: column \"$name\" repeats (write with wr_singlescale)"
        } else {
            dict set columns $key $values($index)
        }
        set previous $key
    }
    return [dict create path $path names $names rows $rows columns $columns complex $complex]
}

# Return one column by name, case-insensitive
proc meas::column {data name} {
    set key [string tolower $name]
    if {[dict exists $data complex $key]} {
        error "[dict get $data path]: column \"$name\" is complex (real and imaginary columns)"
    }
    if {![dict exists $data columns $key]} {
        error "[dict get $data path]: no column \"$name\" (columns: [dict get $data names])"
    }
    return [dict get $data columns $key]
}

# Return the real and imaginary parts of a complex column
proc meas::complex_column {data name} {
    set key [string tolower $name]
    if {[dict exists $data complex $key]} {
        return [dict get $data complex $key]
    }
    if {[dict exists $data columns $key]} {
        error "[dict get $data path]: column \"$name\" is real, a complex vector has two columns"
    }
    error "[dict get $data path]: no column \"$name\" (columns: [dict get $data names])"
}

# Return the scale column
proc meas::scale {data} {
    return [dict get $data columns [string tolower [lindex [dict get $data names] 0]]]
}

# Find the last index whose time is at or before t
proc meas::find_index {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0]} {
        return 0
    }
    if {$t >= [lindex $times $high]} {
        return $high
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Interpolate a waveform linearly at time t
proc meas::interpolate {times values t} {
    set index [find_index $times $t]
    set last [expr {[llength $times] - 1}]
    if {$index >= $last} {
        return [lindex $values $last]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 <= $t0 || $t <= $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / double($t1 - $t0)}]
}

# List the rising crossings of a level
proc meas::crossings {times values level {hysteresis 0.0}} {
    set low [expr {$level - $hysteresis}]
    set edges {}
    set armed [expr {[lindex $values 0] < $low}]
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$value < $low} {
            set armed 1
        } elseif {$armed && $value >= $level && $previous < $level} {
            lappend edges [expr {$previous_time + ($level - $previous) \
                * ($time - $previous_time) / double($value - $previous)}]
            set armed 0
        }
        set previous_time $time
        set previous $value
    }
    return $edges
}

# Measure frequency over the last whole cycles between rising edges
proc meas::frequency {times values level {cycles 10} {hysteresis 0.0}} {
    set edges [crossings $times $values $level $hysteresis]
    set needed [expr {$cycles + 2}]
    if {[llength $edges] < $needed} {
        error "[llength $edges] rising edges across $level, at least $needed needed"
    }
    set first [lindex $edges end-$cycles]
    set last [lindex $edges end]
    return [expr {$cycles / double($last - $first)}]
}

# Return min, max and time-weighted mean between t0 and t1
proc meas::window_stats {times values t0 t1} {
    if {$t1 <= $t0} {
        error "empty window $t0 to $t1"
    }
    set start [find_index $times $t0]
    set stop [find_index $times $t1]

    # Walk the samples inside, bracketed by interpolated end points
    set points [list $t0 [interpolate $times $values $t0]]
    for {set index [expr {$start + 1}]} {$index <= $stop} {incr index} {
        set time [lindex $times $index]
        if {$time > $t0 && $time < $t1} {
            lappend points $time [lindex $values $index]
        }
    }
    lappend points $t1 [interpolate $times $values $t1]

    set minimum [lindex $points 1]
    set maximum $minimum
    set area 0.0
    set previous_time $t0
    set previous $minimum
    foreach {time value} $points {
        if {$value < $minimum} {
            set minimum $value
        }
        if {$value > $maximum} {
            set maximum $value
        }
        set area [expr {$area + 0.5 * ($value + $previous) * ($time - $previous_time)}]
        set previous_time $time
        set previous $value
    }
    return [dict create min $minimum max $maximum mean [expr {$area / double($t1 - $t0)}]]
}

# Refine a sampled extreme with a parabola through its neighbors
proc meas::vertex {t0 t1 t2 v0 v1 v2} {
    if {$t1 <= $t0 || $t2 <= $t1} {
        return $v1
    }
    set slope [expr {($v1 - $v0) / double($t1 - $t0)}]
    set curvature [expr {(($v2 - $v1) / double($t2 - $t1) - $slope) / ($t2 - $t0)}]
    if {$curvature == 0.0} {
        return $v1
    }
    set t [expr {0.5 * ($t0 + $t1) - $slope / (2.0 * $curvature)}]
    if {$t < $t0 || $t > $t2} {
        return $v1
    }
    return [expr {$v0 + $slope * ($t - $t0) + $curvature * ($t - $t0) * ($t - $t1)}]
}

# Return the min and max between t0 and t1, refined between samples
#
# A bare sample maximum reads low by up to 1 - cos(pi * step / period), which
# is 0.2 % at 50 samples a cycle. Fit a parabola through the extreme sample and
# its neighbors to avoid that.
proc meas::extremes {times values t0 t1} {
    set last [expr {[llength $times] - 1}]
    set start [find_index $times $t0]
    set stop [find_index $times $t1]
    set first [interpolate $times $values $t0]
    set second [interpolate $times $values $t1]
    set low [expr {min($first, $second)}]
    set high [expr {max($first, $second)}]
    set low_index -1
    set high_index -1
    for {set index $start} {$index <= $stop} {incr index} {
        set time [lindex $times $index]
        if {$time <= $t0 || $time >= $t1} {
            continue
        }
        set value [lindex $values $index]
        if {$value < $low} {
            set low $value
            set low_index $index
        }
        if {$value > $high} {
            set high $value
            set high_index $index
        }
    }

    # Fit the interior extremes
    foreach name {low high} index [list $low_index $high_index] {
        if {$index > 0 && $index < $last} {
            set refined [vertex {*}[lrange $times $index-1 $index+1] {*}[lrange $values $index-1 $index+1]]
            if {$name eq "low"} {
                set low [expr {min($low, $refined)}]
            } else {
                set high [expr {max($high, $refined)}]
            }
        }
    }
    return [list $low $high]
}

# Find the last whole cycles of an oscillating waveform
#
# The level starts at the midrange of the second half of the record and is
# then moved to the mean over the chosen cycles, so the span and its mean
# agree. The caller's min_peak turns a dead or flat waveform into an error.
proc meas::cycle_span {times values {cycles 10} {min_peak 0.0}} {
    variable hysteresis

    # Estimate the level from the second half
    set t_end [lindex $times end]
    set t_half [expr {0.5 * ([lindex $times 0] + $t_end)}]
    set stats [window_stats $times $values $t_half $t_end]
    set level [expr {0.5 * ([dict get $stats max] + [dict get $stats min])}]
    set swing [expr {0.5 * ([dict get $stats max] - [dict get $stats min])}]
    if {$swing <= 0.0} {
        error "flat over the second half of the record (no oscillation)"
    }

    # Refine the level to the mean over the span
    foreach pass {1 2} {
        set edges [crossings $times $values $level [expr {$hysteresis * $swing}]]
        set needed [expr {$cycles + 2}]
        if {[llength $edges] < $needed} {
            error "[llength $edges] rising crossings, at least $needed needed (no oscillation)"
        }
        set t0 [lindex $edges end-$cycles]
        set t1 [lindex $edges end]
        set level [dict get [window_stats $times $values $t0 $t1] mean]
        lassign [extremes $times $values $t0 $t1] minimum maximum
        set swing [expr {0.5 * ($maximum - $minimum)}]
    }

    if {$swing < $min_peak} {
        error "peak $swing below $min_peak (no oscillation)"
    }
    return [dict create start $t0 end $t1 cycles $cycles \
        frequency [expr {$cycles / double($t1 - $t0)}] \
        peak $swing mean $level \
        min $minimum max $maximum]
}

# Return half the peak-to-peak over the last whole cycles
proc meas::peak {times values {cycles 10} {min_peak 0.0}} {
    return [dict get [cycle_span $times $values $cycles $min_peak] peak]
}

# Resample onto count uniform points from t0, excluding t1
proc meas::resample {times values t0 t1 count} {
    set step [expr {($t1 - $t0) / double($count)}]
    set index [find_index $times $t0]
    set last [expr {[llength $times] - 1}]
    set samples {}
    for {set point 0} {$point < $count} {incr point} {
        set t [expr {$t0 + $point * $step}]
        while {$index < $last - 1 && [lindex $times $index+1] <= $t} {
            incr index
        }
        set ta [lindex $times $index]
        set tb [lindex $times $index+1]
        set va [lindex $values $index]
        set vb [lindex $values $index+1]
        if {$tb <= $ta} {
            lappend samples $vb
        } else {
            set fraction [expr {($t - $ta) / double($tb - $ta)}]
            if {$fraction < 0.0} {
                set fraction 0.0
            } elseif {$fraction > 1.0} {
                set fraction 1.0
            }
            lappend samples [expr {$va + ($vb - $va) * $fraction}]
        }
    }
    return $samples
}

# Take harmonics 1 to count over a whole-cycle window
#
# The window t0 to t1 must hold a whole number of periods (cycles). The step
# is the one nearest resample_step that fits the window, so every harmonic
# falls on a DFT bin and no window function is needed. Each result is
# {amplitude phase_deg} for amplitude * cos(2 pi n f (t - t0) + phase).
proc meas::spectrum {times values t0 t1 cycles {count 9}} {
    variable resample_step
    set points [expr {max(4 * $count * $cycles, round(($t1 - $t0) / $resample_step))}]
    set samples [resample $times $values $t0 $t1 $points]
    set pi [expr {acos(-1.0)}]

    set result {}
    for {set harmonic 1} {$harmonic <= $count} {incr harmonic} {
        set omega [expr {2.0 * $pi * $harmonic * $cycles / $points}]
        set real 0.0
        set imaginary 0.0
        set point 0
        foreach sample $samples {
            set angle [expr {$omega * $point}]
            set real [expr {$real + $sample * cos($angle)}]
            set imaginary [expr {$imaginary - $sample * sin($angle)}]
            incr point
        }
        set amplitude [expr {2.0 * hypot($real, $imaginary) / $points}]
        set phase [expr {atan2($imaginary, $real) * 180.0 / $pi}]
        lappend result [list $amplitude $phase]
    }
    return $result
}

# Compute THD in dBc from a spectrum
proc meas::thd_dbc {spectrum} {
    set fundamental [lindex $spectrum 0 0]
    if {$fundamental <= 0.0} {
        error "no fundamental"
    }
    set power 0.0
    foreach line [lrange $spectrum 1 end] {
        set power [expr {$power + [lindex $line 0] ** 2}]
    }
    if {$power <= 0.0} {
        error "no harmonic content, THD undefined"
    }
    return [expr {10.0 * log10($power / $fundamental ** 2)}]
}

# Wrap an angle into [0, 360)
proc meas::wrap360 {angle} {
    set wrapped [expr {$angle - 360.0 * floor($angle / 360.0)}]
    if {$wrapped >= 360.0} {
        set wrapped 0.0
    }
    return $wrapped
}

# Return the lags of waveform k+1 behind waveform k, wrapping to 0
proc meas::phase_lags {phases} {
    set count [llength $phases]
    set lags {}
    for {set index 0} {$index < $count} {incr index} {
        set next [expr {($index + 1) % $count}]
        lappend lags [wrap360 [expr {[lindex $phases $index] - [lindex $phases $next]}]]
    }
    return $lags
}

# Return the time of the first rising crossing of a level
proc meas::edge_time {times values level} {
    set edges [crossings $times $values $level]
    if {[llength $edges] == 0} {
        error "no rising crossing of $level"
    }
    return [lindex $edges 0]
}

# Return the time from enable until the cycle peak settles
#
# Cycles run between rising crossings of the final mean after t_enable. The
# result ends at the start of the first cycle from which no cycle peak falls
# below settle_fraction of the final peak.
proc meas::startup {times values t_enable span} {
    variable hysteresis
    variable settle_fraction
    set final [dict get $span peak]
    set edges {}
    foreach edge [crossings $times $values [dict get $span mean] [expr {$hysteresis * $final}]] {
        if {$edge >= $t_enable} {
            lappend edges $edge
        }
    }
    if {[llength $edges] < 2} {
        error "no whole cycle after enable at $t_enable"
    }

    # Find the last cycle below the threshold
    set settled [lindex $edges 0]
    set threshold [expr {$settle_fraction * $final}]
    foreach t0 [lrange $edges 0 end-1] t1 [lrange $edges 1 end] {
        lassign [extremes $times $values $t0 $t1] minimum maximum
        set peak [expr {0.5 * ($maximum - $minimum)}]
        if {$peak < $threshold} {
            set settled $t1
        }
    }
    return [expr {$settled - $t_enable}]
}

# Measure the three sensor currents
#
# The options are -cycles, -min_peak (A), -enable (a time in s, or a column
# whose high level is -enable_high). Phase is taken over the span of the first
# current for every waveform to keep one time reference, because a small
# frequency error multiplied by the absolute time would skew the phases.
proc meas::analyze_currents {data names args} {
    variable cycles
    variable harmonics
    set options [dict merge [dict create -cycles $cycles -min_peak 0.0 \
        -enable {} -enable_high 1.8] $args]
    set count [dict get $options -cycles]
    set times [scale $data]
    if {[llength $names] < 2} {
        error "at least two currents needed, got: $names"
    }

    # Find the whole cycles of each current
    set spans {}
    foreach name $names {
        set values [column $data $name]
        if {[catch {cycle_span $times $values $count [dict get $options -min_peak]} span]} {
            error "$name: $span"
        }
        lappend spans $span
    }

    # Take peaks, THD and frequency
    set peaks {}
    set thd {}
    set frequency 0.0
    foreach name $names span $spans {
        set values [column $data $name]
        lappend peaks [dict get $span peak]
        set lines [spectrum $times $values [dict get $span start] [dict get $span end] $count $harmonics]
        lappend thd [thd_dbc $lines]
        set frequency [expr {$frequency + [dict get $span frequency]}]
    }
    set frequency [expr {$frequency / [llength $names]}]
    set mean_peak [expr {[tcl::mathop::+ {*}$peaks] / double([llength $peaks])}]
    set amp_err 0.0
    foreach peak $peaks {
        set amp_err [expr {max($amp_err, abs($peak - $mean_peak) / $mean_peak * 100.0)}]
    }

    # Take phases over one common window
    set reference [lindex $spans 0]
    set t0 [dict get $reference start]
    set t1 [dict get $reference end]
    set phases {}
    foreach name $names {
        lappend phases [lindex [spectrum $times [column $data $name] $t0 $t1 $count 1] 0 1]
    }
    set lags [phase_lags $phases]
    set ideal [expr {360.0 / [llength $names]}]
    set phase_err 0.0
    foreach lag $lags {
        set phase_err [expr {max($phase_err, abs($lag - $ideal))}]
    }

    set result [dict create spans $spans peaks $peaks thd $thd phases $phases lags $lags \
        frequency $frequency sensor_peak $mean_peak amp_err_pct $amp_err \
        phase_err_deg $phase_err thd_dbc [tcl::mathfunc::max {*}$thd] \
        window [list $t0 $t1]]

    # Measure start-up when an enable is given
    set enable [dict get $options -enable]
    if {$enable ne ""} {
        if {[string is double -strict $enable]} {
            set t_enable $enable
        } else {
            set level [expr {0.5 * [dict get $options -enable_high]}]
            if {[catch {edge_time $times [column $data $enable] $level} t_enable]} {
                error "$enable: $t_enable"
            }
        }
        set startups {}
        foreach name $names span $spans {
            if {[catch {startup $times [column $data $name] $t_enable $span} time]} {
                error "$name: $time"
            }
            lappend startups $time
        }
        dict set result t_enable $t_enable
        dict set result startups $startups
        dict set result startup [tcl::mathfunc::max {*}$startups]
    }
    return $result
}

# Return min, max and mean of a column over a window
proc meas::column_stats {data name t0 t1} {
    return [window_stats [scale $data] [column $data $name] $t0 $t1]
}

# Return a clock's frequency from its rising edges over a window
#
# Edges count from half a reference period before t0 to half a period after
# t1, so a clock at the reference frequency gives one edge a cycle. A clock
# that stops inside the window leaves a longer gap at an end of the window
# than between any two of its edges, and is an error.
proc meas::window_frequency {times values level t0 t1 period} {
    variable hysteresis
    set start [expr {$t0 - 0.5 * $period}]
    set stop [expr {$t1 + 0.5 * $period}]
    set edges {}
    foreach edge [crossings $times $values $level [expr {$hysteresis * abs($level)}]] {
        if {$edge >= $start && $edge < $stop} {
            lappend edges $edge
        }
    }
    if {[llength $edges] < 2} {
        error "[llength $edges] rising crossings of $level from [format %.4g $start] to\
            [format %.4g $stop] s (does not toggle)"
    }

    # Look for a stop at either end
    set longest 0.0
    foreach first [lrange $edges 0 end-1] second [lrange $edges 1 end] {
        set longest [expr {max($longest, $second - $first)}]
    }
    set lead [expr {[lindex $edges 0] - $start}]
    set tail [expr {$stop - [lindex $edges end]}]
    if {max($lead, $tail) > 1.5 * $longest} {
        error "rising crossings of $level only from [format %.4g [lindex $edges 0]] to\
            [format %.4g [lindex $edges end]] s in the window [format %.4g $start] to\
            [format %.4g $stop] s (stops toggling)"
    }
    return [expr {([llength $edges] - 1) / double([lindex $edges end] - [lindex $edges 0])}]
}

# List {start end peak} for each whole cycle between rising crossings
proc meas::cycle_peaks {times values level hysteresis} {
    set edges [crossings $times $values $level $hysteresis]
    set cycles {}
    foreach t0 [lrange $edges 0 end-1] t1 [lrange $edges 1 end] {
        lassign [extremes $times $values $t0 $t1] minimum maximum
        lappend cycles [list $t0 $t1 [expr {0.5 * ($maximum - $minimum)}]]
    }
    return $cycles
}

# Return the mean of the peaks of a list of cycles
proc meas::mean_peak {cycles} {
    set sum 0.0
    foreach cycle $cycles {
        set sum [expr {$sum + [lindex $cycle 2]}]
    }
    return [expr {$sum / [llength $cycles]}]
}

# Measure the response of the currents to amplitude reference steps
#
# Steps is {t1 t2}: the reference of one stage steps at t1 and back at t2.
# The options are -stage (the index of the stepped current in names),
# -min_peak (A), -min_change (the least relative change of the stepped current
# at each step), -band (relative settling band), -final_cycles (cycle peaks
# averaged for a final value) and -min_cycles (whole cycles needed after each
# step). Cycles that straddle a step belong to neither side.
proc meas::analyze_steps {data names steps args} {
    variable hysteresis
    set options [dict merge [dict create -stage 0 -min_peak 0.0 -min_change 0.02 -band 0.01 \
        -final_cycles 10 -min_cycles 20] $args]
    set final_cycles [dict get $options -final_cycles]
    set min_cycles [dict get $options -min_cycles]
    set band [dict get $options -band]
    set stage [dict get $options -stage]
    set times [scale $data]
    set t_end [lindex $times end]

    # Check the steps
    if {[llength $steps] != 2} {
        error "two step times needed, got: $steps"
    }
    lassign $steps t_up t_down
    if {!($t_up > [lindex $times 0] && $t_up < $t_down && $t_down < $t_end)} {
        error "steps at $t_up and $t_down s are not in order within the record,\
            which runs from [lindex $times 0] to $t_end s"
    }
    if {![string is integer -strict $stage] || $stage < 0 || $stage >= [llength $names]} {
        error "stage $stage names none of the [llength $names] currents"
    }
    set bounds [list $t_up $t_down $t_end]

    set responses {}
    foreach name $names {
        set values [column $data $name]
        if {[catch {cycle_span $times $values $final_cycles [dict get $options -min_peak]} span]} {
            error "$name: $span"
        }
        set cycles [cycle_peaks $times $values [dict get $span mean] \
            [expr {$hysteresis * [dict get $span peak]}]]

        # Take the value before the first step
        set before [lmap cycle $cycles {
            if {[lindex $cycle 1] > $t_up} {
                continue
            }
            set cycle
        }]
        if {[llength $before] < $final_cycles} {
            error "$name: [llength $before] whole cycles before the step at $t_up s,\
                at least $final_cycles needed"
        }
        set before [lrange $before end-[expr {$final_cycles - 1}] end]
        set previous [mean_peak $before]

        # Find a stop from the cycles before the first step to the end
        set watched [lmap cycle $cycles {
            if {[lindex $cycle 0] < [lindex $before 0 0]} {
                continue
            }
            set cycle
        }]
        set durations [lsort -real [lmap cycle $watched {expr {[lindex $cycle 1] - [lindex $cycle 0]}}]]
        set period [lindex $durations [expr {[llength $durations] / 2}]]
        foreach cycle $watched {
            lassign $cycle t0 t1
            if {$t1 - $t0 > 1.5 * $period} {
                error "$name: no rising crossing from [format %.4g $t0] to [format %.4g $t1] s (stops)"
            }
        }
        set last [lindex $cycles end 1]
        if {$t_end - $last > 1.5 * $period} {
            error "$name: no rising crossing after [format %.4g $last] s, the record ends at\
                [format %.4g $t_end] s (stops)"
        }

        # Measure each step against the value before it
        set steps_of_name {}
        foreach t_step [lrange $bounds 0 end-1] t_next [lrange $bounds 1 end] {
            set segment [lmap cycle $cycles {
                if {[lindex $cycle 0] < $t_step || [lindex $cycle 1] > $t_next} {
                    continue
                }
                set cycle
            }]
            if {[llength $segment] < $min_cycles} {
                error "$name: [llength $segment] whole cycles from the step at $t_step s to $t_next s,\
                    at least $min_cycles needed"
            }
            set final [mean_peak [lrange $segment end-[expr {$final_cycles - 1}] end]]
            set change [expr {$final - $previous}]
            set direction [expr {$change < 0.0 ? -1.0 : 1.0}]

            # Find the last cycle outside the band and the largest excursion past the final value
            set settled [lindex $segment 0 0]
            set excursion 0.0
            foreach cycle $segment {
                lassign $cycle t0 t1 peak
                if {abs($peak - $final) > $band * $final} {
                    set settled $t1
                }
                set excursion [expr {max($excursion, $direction * ($peak - $final))}]
            }
            if {$settled == [lindex $segment end 1]} {
                error "$name: not within [format %g [expr {100.0 * $band}]] % of its final value by $t_next s\
                    after the step at $t_step s"
            }
            lappend steps_of_name [dict create step $t_step before $previous final $final \
                change $change settle [expr {$settled - $t_step}] excursion $excursion]
            set previous $final
        }
        lappend responses $steps_of_name
    }

    # Check that the stepped current follows its reference
    set stepped [lindex $names $stage]
    set overshoot 0.0
    foreach response [lindex $responses $stage] {
        set change [dict get $response change]
        set relative [expr {abs($change) / [dict get $response before]}]
        if {$relative < [dict get $options -min_change]} {
            set least [format %g [expr {100.0 * [dict get $options -min_change]}]]
            error "$stepped: changes by [format %.3g [expr {100.0 * $relative}]] % at the step at\
                [dict get $response step] s, under $least % (not the stepped current?)"
        }
        set overshoot [expr {max($overshoot, 100.0 * [dict get $response excursion] / abs($change))}]
    }

    set settle 0.0
    foreach response [concat {*}$responses] {
        set settle [expr {max($settle, [dict get $response settle])}]
    }
    return [dict create responses $responses overshoot_pct $overshoot settle $settle]
}

# Return the unity-gain frequency and phase margin of a loop gain
#
# The loop gain T is given at rising frequencies. The crossing is the first
# point where |T| falls through 1, interpolated in log f on log |T|, with
# the phase unwrapped from the lowest frequency and interpolated alike. The
# margin is 180 degrees plus that phase.
proc meas::loop_margin {frequencies real imaginary} {
    set degrees [expr {180.0 / acos(-1.0)}]
    set previous {}
    set phase 0.0
    foreach f $frequencies x $real y $imaginary {
        if {$f <= 0.0} {
            error "frequency $f is not positive"
        }
        set magnitude [expr {hypot($x, $y)}]
        set angle [expr {atan2($y, $x) * $degrees}]

        # Unwrap against the previous point
        if {$previous ne ""} {
            set angle [expr {$angle - 360.0 * round(($angle - $phase) / 360.0)}]
        }
        set phase $angle

        if {$previous ne ""} {
            lassign $previous f0 magnitude0 phase0
            if {$magnitude0 >= 1.0 && $magnitude < 1.0} {
                if {$magnitude <= 0.0} {
                    error "loop gain is zero at $f Hz"
                }
                set fraction [expr {-log($magnitude0) / (log($magnitude) - log($magnitude0))}]
                set ugf [expr {exp(log($f0) + $fraction * (log($f) - log($f0)))}]
                set crossing [expr {$phase0 + $fraction * ($phase - $phase0)}]
                return [dict create ugf $ugf phase $crossing pm [expr {180.0 + $crossing}]]
            }
        }
        set previous [list $f $magnitude $phase]
    }
    error "|T| does not fall through 1 from [lindex $frequencies 0] to [lindex $frequencies end] Hz"
}

# Parse "FILE -option value ..." against a dict of defaults
#
# Options listed in required must be given. Kinds maps an option to double
# or count (a whole number from 1).
proc meas::parse_arguments {arguments defaults {required {}} {kinds {}}} {
    set file {}
    set options $defaults
    set given {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[string match -* $word] && ![string is double -strict $word]} {
            if {![dict exists $defaults $word]} {
                error "unknown option $word (options: [dict keys $defaults])"
            }
            if {[llength $arguments] == 0} {
                error "option $word needs a value"
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
            lappend given $word
        } elseif {$file eq ""} {
            set file $word
        } else {
            error "unexpected argument $word"
        }
    }
    if {$file eq ""} {
        error "no input file given"
    }

    # Check required and numeric options
    foreach name $required {
        if {$name ni $given} {
            error "option $name must be given"
        }
    }
    dict for {name kind} $kinds {
        set value [dict get $options $name]
        switch -- $kind {
            double {
                set valid [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
            }
            count {
                set valid [expr {[string is integer -strict $value] && $value >= 1}]
            }
            default {
                error "unknown kind $kind"
            }
        }
        if {!$valid} {
            error "option $name: \"$value\" is not a valid $kind"
        }
    }
    return [list $file $options]
}

# Format figures as "name = number" lines
proc meas::format_figures {figures} {
    set lines {}
    foreach {name value} $figures {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$name is not a finite number: $value"
        }
        lappend lines [format "%s = %.6g" $name $value]
    }
    return [join $lines \n]
}

package provide taphase_meas 1.0
