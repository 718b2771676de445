#!/usr/bin/env tclsh
# Datasheet curves

package require Tcl 8.6
package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas taphase_meas.tcl]

set usage "usage: plot_datasheet.tcl codes CSV PNG | startup OSC_DAT PNG | thd VALUES_CSV PNG"

proc fail {message} {
    puts stderr "plot_datasheet: $message"
    exit 1
}

# Read a CSV file with a header into a list of dicts
proc read_csv {path wanted} {
    if {![file readable $path]} {
        fail "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] "\r\n"] \n]
    close $channel
    set header [csv::split [string trimright [lindex $lines 0] \r]]
    foreach name $wanted {
        if {$name ni $header} {
            fail "$path: no column \"$name\" (columns: [join $header {, }])"
        }
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {[catch {csv::split $line} fields] || [llength $fields] != [llength $header]} {
            fail "$path line $number: not [llength $header] fields"
        }
        set record [dict create]
        foreach name $header field $fields {
            dict set record $name $field
        }
        lappend records $record
    }
    if {[llength $records] == 0} {
        fail "$path: no data rows"
    }
    return $records
}

# Refuse anything but a finite number
proc number {value what} {
    if {![string is double -strict $value] || [regexp {[^-+.0-9eE]} $value]} {
        fail "$what: \"$value\" is not a number"
    }
    return $value
}

# Quote a string for gnuplot
proc quoted {text} {
    return "'[string map {' ''} $text]'"
}

# Run gnuplot on a script and data written beside the picture
proc draw {png_file lines data} {
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is missing (apt-get install gnuplot-nox)"
    }
    set base [file rootname $png_file]
    set channel [open $base.dat w]
    puts -nonewline $channel $data
    close $channel
    set channel [open $base.gp w]
    puts $channel "set terminal pngcairo size 800,500 font ',10'"
    puts $channel "set output [quoted $png_file]"
    puts $channel "set termoption noenhanced"
    puts $channel "set grid"
    puts $channel "set key outside right top"
    puts $channel [string map [list @DATA@ [quoted $base.dat]] [join $lines \n]]
    close $channel
    puts "plot_datasheet: writing $png_file"
    set status [catch {exec gnuplot $base.gp 2>@1} message]
    file delete $base.gp $base.dat
    if {$status} {
        fail "gnuplot: $message"
    }
}

# Frequency against code, one curve a corner
proc plot_codes {csv_file png_file} {
    set corners {}
    foreach record [read_csv $csv_file {corner code f_mhz}] {
        set corner [dict get $record corner]
        set code [number [dict get $record code] "$csv_file code"]
        set frequency [number [dict get $record f_mhz] "$csv_file f_mhz"]
        if {![string is integer -strict $code] || $code < 0 || $code > 127} {
            fail "$csv_file: code $code is not 0 to 127"
        }
        dict lappend corners $corner [list $code $frequency]
    }

    # Write one gnuplot data block a corner
    set data ""
    set curves {}
    set index 0
    dict for {corner points} $corners {
        foreach point [lsort -integer -index 0 $points] {
            append data [join $point " "] \n
        }
        append data \n\n
        lappend curves "@DATA@ index $index using 1:2 with linespoints pt 7 title [quoted $corner]"
        incr index
    }
    puts "plot_datasheet: [dict size $corners] corners from $csv_file"
    draw $png_file [list \
        "set title 'Ring frequency against code'" \
        "set xlabel 'code'" \
        "set ylabel 'frequency (MHz)'" \
        "set xrange \[-4:131\]" \
        "set arrow from graph 0, first 20 to graph 1, first 20 nohead dt 2 lc rgb 'black'" \
        "set arrow from graph 0, first 17 to graph 1, first 17 nohead dt 3 lc rgb 'grey40'" \
        "set arrow from graph 0, first 23 to graph 1, first 23 nohead dt 3 lc rgb 'grey40'" \
        "plot [join $curves {, }]"] $data
}

# Cycle peaks of the three sensor currents from en
proc plot_startup {osc_file png_file} {
    if {[catch {meas::read_wrdata $osc_file} data]} {
        fail $data
    }
    set times [meas::scale $data]

    # Find the en edge at half its high level
    if {[catch {meas::column $data v(en)} enable]} {
        fail $enable
    }
    set high [tcl::mathfunc::max {*}$enable]
    if {[catch {meas::edge_time $times $enable [expr {0.5 * $high}]} t_enable]} {
        fail "$osc_file: v(en): $t_enable"
    }

    # Take each whole cycle's peak against the final mean
    set data_text ""
    set curves {}
    set finals {}
    set index 0
    foreach name {i(vsense0) i(vsense1) i(vsense2)} label {iout_p0 iout_p1 iout_p2} {
        if {[catch {
            set values [meas::column $data $name]
            set span [meas::cycle_span $times $values 10 1e-6]
            set cycles [meas::cycle_peaks $times $values [dict get $span mean] \
                [expr {$meas::hysteresis * [dict get $span peak]}]]
        } message]} {
            fail "$osc_file: $name: $message"
        }
        foreach cycle $cycles {
            lassign $cycle t0 t1 peak
            if {$t0 >= $t_enable} {
                append data_text [format "%.6g %.6g\n" [expr {(0.5 * ($t0 + $t1) - $t_enable) * 1e6}] [expr {$peak * 1e6}]]
            }
        }
        append data_text \n\n
        lappend finals [dict get $span peak]
        lappend curves "@DATA@ index $index using 1:2 with linespoints pt 7 ps 0.5 title [quoted $label]"
        incr index
    }

    # Add the instant current of iout_p0 behind the envelopes
    foreach time $times value [meas::column $data i(vsense0)] {
        if {$time >= $t_enable} {
            append data_text [format "%.6g %.6g\n" [expr {($time - $t_enable) * 1e6}] [expr {$value * 1e6}]]
        }
    }
    set curves [linsert $curves 0 "@DATA@ index 3 using 1:2 with lines lc rgb 'grey80' title 'iout_p0 current'"]

    set final [expr {[tcl::mathop::+ {*}$finals] / 3.0 * 1e6}]
    set level [expr {$meas::settle_fraction * $final}]
    puts [format "plot_datasheet: en at %.4g us, final peak %.4g uA, from %s" [expr {$t_enable * 1e6}] $final $osc_file]
    draw $png_file [list \
        "set title 'Sensor current envelope after en'" \
        "set xlabel 'time from en (us)'" \
        "set ylabel 'current and cycle peak (uA)'" \
        "set xrange \[0:*\]" \
        "plot [join $curves {, }], $level with lines dt 2 lc rgb 'black' title '90% of final peak'"] $data_text
}

# Worst sensor THD at each corner from the run's values
proc plot_thd {values_file png_file} {
    set data ""
    set count 0
    foreach record [read_csv $values_file {row where value unit}] {
        if {[dict get $record row] ne "thd"} {
            continue
        }
        set value [number [dict get $record value] "$values_file thd"]
        append data "$count \"[dict get $record where]\" $value\n"
        incr count
    }
    if {$count == 0} {
        fail "$values_file: no thd row"
    }
    puts "plot_datasheet: thd at $count corners from $values_file"
    draw $png_file [list \
        "set title 'Worst THD of the three sensor currents'" \
        "set ylabel 'THD (dBc)'" \
        "set xrange \[-0.5:[expr {$count - 0.5}]\]" \
        "set yrange \[-50:-20\]" \
        "set boxwidth 0.5" \
        "set style fill solid 0.5" \
        "set arrow from graph 0, first -26 to graph 1, first -26 nohead dt 2 lc rgb 'red'" \
        "set label 'limit' at graph 0.02, first -25" \
        "set arrow from graph 0, first -35 to graph 1, first -35 nohead dt 3 lc rgb 'grey40'" \
        "set label 'stretch' at graph 0.02, first -34" \
        "unset key" \
        "plot @DATA@ using 1:3:xtic(2) with points pt 7 ps 1.5"] $data
}

if {[llength $argv] != 3} {
    puts stderr $usage
    exit 2
}
lassign $argv kind input png_file
switch -- $kind {
    codes { plot_codes $input $png_file }
    startup { plot_startup $input $png_file }
    thd { plot_thd $input $png_file }
    default {
        puts stderr $usage
        exit 2
    }
}
