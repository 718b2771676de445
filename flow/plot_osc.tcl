#!/usr/bin/env tclsh
# Plot of the three sensor currents

if {[llength $argv] != 2} {
    puts stderr "usage: plot_osc.tcl OSC_DAT OUT_PNG"
    exit 2
}
lassign $argv data_file png_file
if {![file readable $data_file]} {
    puts stderr "plot_osc: $data_file: no such file"
    exit 1
}
if {[auto_execok gnuplot] eq ""} {
    puts stderr "plot_osc: gnuplot is missing (apt-get install gnuplot-nox)"
    exit 1
}

# Find the end time of the record
set channel [open $data_file r]
gets $channel header
set last ""
while {[gets $channel line] >= 0} {
    if {[string trim $line] ne ""} { set last $line }
}
close $channel
set t_end [lindex $last 0]
set zoom_start [expr {$t_end - 150e-9}]

# Plot the three current columns against time in the given unit
proc plot_currents {data_file time_scale} {
    set curves {}
    foreach column {2 3 4} phase {0 1 2} {
        set source [expr {$phase == 0 ? "'$data_file'" : "''"}]
        lappend curves "$source every ::1 using (\$1*$time_scale):(\$$column*1e6) with lines title 'iout_p$phase'"
    }
    return "plot [join $curves {, }]"
}

# Write the gnuplot script beside the picture
set script [file rootname $png_file].gp
set out [open $script w]
puts $out "set terminal pngcairo size 900,600 font ',10'"
puts $out "set output '$png_file'"
puts $out "set multiplot layout 2,1"
puts $out "set grid"
puts $out "set termoption noenhanced"
puts $out "set ylabel 'sensor current (uA)'"
puts $out "set xlabel 'time (us)'"
puts $out "set title 'taphase sensor currents, tt, code 64 (schematic)'"
puts $out [plot_currents $data_file 1e6]
puts $out "set xlabel 'time (ns)'"
puts $out "set title 'last 150 ns'"
puts $out "set xrange \[[expr {$zoom_start*1e9}]:[expr {$t_end*1e9}]\]"
puts $out [plot_currents $data_file 1e9]
puts $out "unset multiplot"
close $out

# Run gnuplot
puts "plot_osc: writing $png_file"
exec gnuplot $script
file delete $script
