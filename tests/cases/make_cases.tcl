#!/usr/bin/env tclsh
# taphase measurement test cases

set directory [file dirname [file normalize [info script]]]
set pi [expr {acos(-1.0)}]
set frequency 20e6
set enable_time 100e-9
set osc_names {time i(vsense0) i(vsense1) i(vsense2) v(en) v(iout_p0) v(iout_p1) v(iout_p2)}

# Build time grids
proc uniform_grid {duration step} {
    set count [expr {round($duration / $step)}]
    set times {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [format %.6e [expr {$index * $step}]]
    }
    return $times
}

# Step sizes come from a fixed linear congruential sequence, so every run writes the same files.
proc random_grid {duration low high {seed 12345}} {
    set times {}
    set time 0.0
    while {$time <= $duration} {
        lappend times [format %.6e $time]
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        set time [expr {$time + $low + ($high - $low) * $seed / 2147483648.0}]
    }
    return $times
}

# Write rows as ngspice wrdata does
proc write_file {name header rows} {
    global directory
    set channel [open [file join $directory $name] w]
    puts $channel [join $header " "]
    foreach row $rows {
        set fields {}
        foreach value $row {
            # Pass a damaged field through as it is
            if {[string is double -strict $value]} {
                set value [format %.6e $value]
            }
            lappend fields $value
        }
        puts $channel " [join $fields { }]"
    }
    close $channel
    puts "wrote $name ([llength $rows] rows)"
}

# Describe one three-phase osc case
#
# Each current is offset + amplitude * envelope * (sin(x) + third * sin(3x))
# with x = 2*pi*f*t - lag, so a larger lag is a later waveform.
proc osc_case {name times args} {
    global pi frequency enable_time osc_names
    set options [dict merge {
        -lags {0 120 240} -amplitudes {20e-6 20e-6 20e-6} -offset 0.0
        -third 0.0 -tau 0.0 -stop {} -dead 0
    } $args]
    set omega [expr {2.0 * $pi * $frequency}]
    set tau [dict get $options -tau]
    set stop [dict get $options -stop]
    set offset [dict get $options -offset]
    set third [dict get $options -third]
    set seed 777

    set rows {}
    foreach time $times {
        # Shape the envelope
        if {$tau > 0.0} {
            set envelope [expr {$time > $enable_time ? 1.0 - exp(-($time - $enable_time) / $tau) : 0.0}]
        } elseif {$stop ne "" && $time > $stop} {
            set envelope 0.0
        } else {
            set envelope 1.0
        }

        set row [list $time]
        foreach lag [dict get $options -lags] amplitude [dict get $options -amplitudes] {
            set x [expr {$omega * $time - $lag * $pi / 180.0}]
            if {[dict get $options -dead]} {
                set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
                lappend row [expr {$offset + 1e-9 * ($seed / 2147483648.0 - 0.5)}]
            } else {
                lappend row [expr {$offset + $amplitude * $envelope * (sin($x) + $third * sin(3.0 * $x))}]
            }
        }

        # Ramp enable over 1 ns centred on enable_time
        set ramp [expr {($time - $enable_time) / 1e-9 + 0.5}]
        lappend row [expr {1.8 * min(1.0, max(0.0, $ramp))}]

        foreach lag {0 120 240} dc {0.8 0.9 1.0} {
            set x [expr {$omega * $time - $lag * $pi / 180.0}]
            lappend row [expr {$dc + 0.05 * sin($x)}]
        }
        lappend rows $row
    }
    write_file $name $osc_names $rows
    return $rows
}

# Write the three-phase cases
osc_case osc_ideal.txt [uniform_grid 2.0e-6 1e-9]
osc_case osc_skew.txt [random_grid 2.0e-6 0.4e-9 1.6e-9] -lags {0 121.5 238}
osc_case osc_unequal.txt [uniform_grid 2.0e-6 1e-9] -amplitudes {19e-6 20e-6 21.5e-6} -offset 5e-6
osc_case osc_hd3.txt [uniform_grid 1.2e-6 0.5e-9] -third 0.05
osc_case osc_startup.txt [random_grid 2.5e-6 0.5e-9 1.5e-9 4242] -tau 0.3e-6
osc_case osc_dead.txt [uniform_grid 2.0e-6 1e-9] -offset 1e-6 -dead 1
osc_case osc_stall.txt [uniform_grid 2.0e-6 1e-9] -stop 0.5e-6

# Write the short case and its damaged copies
set rows [osc_case osc_short.txt [uniform_grid 0.8e-6 1e-9]]

set garbled $rows
lset garbled 400 2 2.5e-0x6
write_file osc_garbled.txt $osc_names $garbled

set mismatch $rows
lset mismatch 300 [lrange [lindex $rows 300] 0 end-1]
write_file osc_mismatch.txt $osc_names $mismatch

write_file osc_one_row.txt $osc_names [lrange $rows 0 0]
close [open [file join $directory empty.txt] w]
puts "wrote empty.txt"

# Write a square-ish clock at 17.3 MHz
set rows {}
foreach time [random_grid 1.5e-6 0.2e-9 0.8e-9 99] {
    set x [expr {2.0 * $pi * 17.3e6 * $time + 0.3}]
    lappend rows [list $time [expr {0.9 + 0.9 * tanh(4.0 * sin($x))}]]
}
write_file clk_17p3.txt {time v(clk_osc)} $rows
