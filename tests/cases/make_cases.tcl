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
        -third 0.0 -tau 0.0 -stop {} -dead 0 -write 1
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
    if {[dict get $options -write]} {
        write_file $name $osc_names $rows
    }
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

# Write an osc case with the ring nodes, vmid, clocks and loop controls
#
# The ring difference a0 - b0 carries 80 mV of fundamental with 2 mV of second and 3 mV of third
# harmonic. The a nodes sit 5, 3 and -7 mV from vmid. clk_fast runs at 20.1 MHz, clk_stuck never
# toggles and clk_stop stops at 0.7 us.
proc loops_case {name times} {
    global pi frequency osc_names
    set omega [expr {2.0 * $pi * $frequency}]
    set header [concat $osc_names {v(xdut.a0) v(xdut.a1) v(xdut.a2) v(xdut.b0) v(xdut.vmid)
        v(clk_osc) v(clk_fast) v(clk_stuck) v(clk_stop) v(xdut.vagc0) v(xdut.vagc2)}]
    set rows {}
    foreach row [osc_case $name $times -write 0] {
        set time [lindex $row 0]
        set x [expr {$omega * $time}]
        set third [expr {2.0 * $pi / 3.0}]
        lappend row \
            [expr {0.905 + 0.05 * sin($x) + 0.002 * sin(2.0 * $x) + 0.003 * sin(3.0 * $x)}] \
            [expr {0.903 + 0.05 * sin($x - $third)}] \
            [expr {0.893 + 0.05 * sin($x - 2.0 * $third)}] \
            [expr {0.9 - 0.03 * sin($x)}] \
            [expr {0.9 + 0.001 * sin(2.0 * $x)}] \
            [expr {0.9 + 0.9 * tanh(4.0 * sin($x))}] \
            [expr {0.9 + 0.9 * tanh(4.0 * sin(2.0 * $pi * 20.1e6 * $time))}] \
            0.0 \
            [expr {$time < 0.7e-6 ? 0.9 + 0.9 * tanh(4.0 * sin($x)) : 0.0}] \
            0.6 \
            [expr {0.75 + 0.01 * sin(2.0 * $x)}]
        lappend rows $row
    }
    write_file $name $header $rows
}

loops_case osc_loops.txt [uniform_grid 1.0e-6 1e-9]

# Place the reference steps of the agc cases
set step_up 0.8e-6
set step_down 2.8e-6

# Approach a step of height with time constant tau
proc first_order {height tau delay} {
    return [expr {$delay < 0.0 ? 0.0 : $height * (1.0 - exp(-$delay / $tau))}]
}

# Rise past a step of height by excess, hold there, then fall back to it with time constant tau
proc overshoot {height excess rise hold tau delay} {
    if {$delay < 0.0} {
        return 0.0
    }
    if {$delay < $rise} {
        return [expr {$height * (1.0 + $excess) * $delay / $rise}]
    }
    if {$delay < $rise + $hold} {
        return [expr {$height * (1.0 + $excess)}]
    }
    return [expr {$height * (1.0 + $excess * exp(-($delay - $rise - $hold) / $tau))}]
}

# Jump by height and decay back with time constant tau
proc bump {height tau delay} {
    return [expr {$delay < 0.0 ? 0.0 : $height * exp(-$delay / $tau)}]
}

# Describe one agc case
#
# Each envelope is a command that takes the time from a step and gives the relative change of the
# amplitude, so a 20 uA current follows 1 + e(t - step_up) - e(t - step_down). An empty envelope
# holds the amplitude. A column of stops is zero in each {from to} interval given for it.
proc agc_case {name times header envelopes {stops {}}} {
    global pi frequency step_up step_down
    set omega [expr {2.0 * $pi * $frequency}]
    set rows {}
    foreach time $times {
        set row [list $time]
        set index 0
        foreach envelope $envelopes {
            set gain 1.0
            if {$envelope ne ""} {
                set gain [expr {$gain + [{*}$envelope [expr {$time - $step_up}]] \
                    - [{*}$envelope [expr {$time - $step_down}]]}]
            }
            foreach {from to} [lindex $stops $index] {
                if {$time >= $from && $time < $to} {
                    set gain 0.0
                }
            }
            set lag [expr {($index % 3) * 2.0 * $pi / 3.0}]
            lappend row [expr {20e-6 * $gain * sin($omega * $time - $lag)}]
            incr index
        }
        lappend rows $row
    }
    write_file $name $header $rows
}

# Write the agc cases
set agc_names {time i(vsense0) i(vsense1) i(vsense2)}
agc_case agc_approach.txt [uniform_grid 4.8e-6 1e-9] $agc_names \
    {{first_order 0.1 0.2e-6} {bump 0.08 0.25e-6} {}}
agc_case agc_overshoot.txt [random_grid 4.8e-6 0.5e-9 1.5e-9 2024] $agc_names \
    {{} {} {overshoot 0.1 0.25 0.1e-6 0.2e-6 0.15e-6}}
agc_case agc_faults.txt [uniform_grid 4.8e-6 2e-9] [concat $agc_names {i(dropout) i(stopped)}] \
    {{first_order 0.1 0.2e-6} {} {} {} {}} {{} {} {} {2.0e-6 2.3e-6} {4.0e-6 1.0}}

# Write loop gains from 1 kHz to 100 MHz, 50 points a decade, as wrdata writes complex vectors
#
# t_node = (400 kHz / jf) / (1 + jf / 1 MHz), t_replica = (487.5 kHz / jf) / (1 + jf / 100 kHz)^2,
# t_weak = 0.5 / (1 + jf / 100 kHz), and mag_node is |t_node| alone.
set rows {}
for {set point 0} {$point <= 250} {incr point} {
    set f [expr {1e3 * 10.0 ** ($point / 50.0)}]
    set x [expr {$f / 1e6}]
    set denominator [expr {1.0 + $x ** 2}]
    set node_real [expr {-400e3 / $f * $x / $denominator}]
    set node_imaginary [expr {-400e3 / $f / $denominator}]

    # 1 / (1 + jy)^2 = (1 - y^2 - 2jy) / (1 + y^2)^2, times -j k / f
    set y [expr {$f / 100e3}]
    set square [expr {(1.0 + $y ** 2) ** 2}]
    set gain [expr {487.5e3 / $f}]
    set replica_real [expr {-$gain * 2.0 * $y / $square}]
    set replica_imaginary [expr {-$gain * (1.0 - $y ** 2) / $square}]

    set weak_real [expr {0.5 / (1.0 + $y ** 2)}]
    set weak_imaginary [expr {-0.5 * $y / (1.0 + $y ** 2)}]
    lappend rows [list $f $node_real $node_imaginary $replica_real $replica_imaginary \
        $weak_real $weak_imaginary [expr {hypot($node_real, $node_imaginary)}]]
}
write_file servo_loops.txt {frequency t_node t_node t_replica t_replica t_weak t_weak mag_node} $rows

# Write the loop gains again without wr_singlescale, so the scale repeats
set multiscale [lmap row [lrange $rows 0 4] {
    list {*}[lrange $row 0 2] [lindex $row 0] {*}[lrange $row 5 6]
}]
write_file servo_multiscale.txt {frequency t_node t_node frequency t_weak t_weak} $multiscale
