# taphase sweep support

package require Tcl 8.6
package require json

namespace eval sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/taphase.toml
    variable leaf_cells {taphase_ota taphase_gl taphase_dac taphase_comp taphase_vmid}
    variable spiceinit {set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa}
    variable run_timeout 3600
    variable inputs {}
}

# Copy the input netlists once, so every run of a sweep reads the same versions
proc sweep::snapshot {folder} {
    variable root
    variable inputs
    variable leaf_cells
    set inputs [dict create]
    set files {spice/taphase.spice spice/taphase_core.spice benches/fixture.spice}
    foreach cell $leaf_cells {
        lappend files build/xschem/$cell.spice
    }
    foreach file $files {
        set source [file join $root $file]
        if {![file isfile $source]} {
            error "$file: no such file (run make netlist)"
        }
        set copy [file join $folder inputs $file]
        file mkdir [file dirname $copy]
        file copy -force $source $copy
        dict set inputs $file [list $copy [lindex [exec md5sum $copy] 0]]
    }
}

# Return the path of a file, from the snapshot once it is taken
proc sweep::input {file} {
    variable root
    variable inputs
    if {[dict exists $inputs $file]} {
        return [lindex [dict get $inputs $file] 0]
    }
    return [file join $root $file]
}

proc sweep::input_digests {} {
    variable inputs
    set text {}
    dict for {file entry} $inputs {
        lappend text "$file [string range [lindex $entry 1] 0 7]"
    }
    return [join $text ", "]
}

# Read and write whole files
proc sweep::slurp {path} {
    set full [input $path]
    if {![file isfile $full]} {
        error "$path: no such file"
    }
    set channel [open $full r]
    set text [read $channel]
    close $channel
    return $text
}

proc sweep::spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Split a SPICE text into statements, joining continuation lines
proc sweep::statements {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $result] > 0} {
            lset result end [list {*}[lindex $result end] $line]
        } else {
            lappend result [list $line]
        }
    }
    return $result
}

proc sweep::join_statements {statements} {
    return [join [concat {*}$statements] \n]
}

proc sweep::first_word {statement} {
    return [lindex [regexp -inline {\S+} [lindex $statement 0]] 0]
}

# Keep or drop the statements whose first word matches a pattern, with the match count
proc sweep::filter {text pattern keep} {
    set kept {}
    set matched 0
    foreach statement [statements $text] {
        set match [regexp -nocase $pattern [first_word $statement]]
        incr matched $match
        if {$match == $keep} {
            lappend kept $statement
        }
    }
    if {$matched == 0} {
        error "no statement matches $pattern"
    }
    return [list [join_statements $kept] $matched]
}

proc sweep::pick {text pattern} {
    return [lindex [filter $text $pattern 1] 0]
}

# Read one TOML file into a dict (python3 has the TOML reader)
proc sweep::toml {path} {
    variable root
    set reader {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))}
    return [json::json2dict [exec python3 -c $reader [file join $root $path]]]
}

# Read a configuration with its includes, as lists of corners, rows and benches
proc sweep::configuration {path} {
    set tables [toml $path]
    set merged [dict create corner {} spec {} bench {}]
    if {[dict exists $tables include]} {
        foreach file [dict get $tables include] {
            dict for {key items} [configuration $file] {
                dict lappend merged $key {*}$items
            }
        }
    }
    foreach key {corner spec bench} {
        if {[dict exists $tables $key]} {
            dict lappend merged $key {*}[dict get $tables $key]
        }
    }
    return $merged
}

# Return the corners of a configuration, every one or those named, in the order asked
proc sweep::corners {{names {}} {path ""}} {
    variable config
    if {$path eq ""} {
        set path $config
    }
    set all [dict get [configuration $path] corner]
    if {[llength $all] == 0} {
        error "$path: no corners"
    }
    if {[llength $names] == 0} {
        return $all
    }
    foreach corner $all {
        set by_name([dict get $corner name]) $corner
    }
    set selected {}
    foreach name $names {
        if {![info exists by_name($name)]} {
            error "no corner $name in $path"
        }
        lappend selected $by_name($name)
    }
    return $selected
}

proc sweep::corner_label {corner} {
    set text "[dict get $corner name] ([dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C"
    if {[dict exists $corner res]} {
        append text ", res [dict get $corner res], cap [dict get $corner cap]"
    }
    return "$text)"
}

# Write the model header of one corner
proc sweep::corner_header {corner} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set process [dict get $corner process]
    lassign {nom typical nom typical} res rescap cap capcorner
    if {[dict exists $corner res]} {
        set res [dict get $corner res]
        set rescap $res
    }
    if {[dict exists $corner cap]} {
        set cap [dict get $corner cap]
        set capcorner $cap
    }

    set lines [list "* corner [corner_label $corner]" \
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach file [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice \
        continuous/models_global.spice \
        continuous/models_fet.spice \
        continuous/models_bjt.spice \
        continuous/models_diodes.spice \
        continuous/models_resistors.spice \
        continuous/models_capacitors.spice \
        corners/$process.spice \
        corners/$process/specialized_cells.spice \
        rescap/res_${rescap}__cap_${capcorner}.spice \
        rescap/res_${rescap}__cap_${capcorner}__lin.spice] {
        set path [file join $kit $file]
        if {![file isfile $path]} {
            error "$path: no such model file"
        }
        lappend lines ".include $path"
    }
    lappend lines ".option seed=1" ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    if {[dict exists $corner params]} {
        dict for {name value} [dict get $corner params] {
            lappend lines ".param $name=$value"
        }
    }
    return [join $lines \n]
}

# Return the include lines of the kit standard cells and of leaf netlists
proc sweep::cell_library {} {
    global env
    set path [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    return ".include $path"
}

proc sweep::leaf_includes {cells} {
    set lines {}
    foreach cell $cells {
        set path [input build/xschem/$cell.spice]
        if {![file isfile $path]} {
            error "build/xschem/$cell.spice: no such file (run make netlist)"
        }
        lappend lines ".include $path"
    }
    return [join $lines \n]
}

# Write one run folder
proc sweep::write_run {folder deck} {
    variable spiceinit
    spit [file join $folder .spiceinit] "$spiceinit\n"
    spit [file join $folder run.sp] $deck
}

# Run ngspice in every folder, at most jobs at a time
proc sweep::run_all {folders jobs} {
    variable run_timeout
    set total [llength $folders]
    if {$total == 0} {
        return
    }
    set list [file join [file dirname [lindex $folders 0]] runs.txt]
    spit $list "[join $folders \n]\n"

    set script [string map [list @TIMEOUT@ $run_timeout] {
        cd "$1" || exit 0
        start=$(date +%s)
        timeout @TIMEOUT@ ngspice -b run.sp >run.log 2>&1
        code=$?
        echo $code >run.rc
        echo "$1 $code $(( $(date +%s) - start ))"
    }]
    puts "running $total decks, $jobs at a time"
    flush stdout
    set pipe [open |[list xargs -P $jobs -n 1 sh -c $script sh <$list 2>@1] r]
    set done 0
    while {[gets $pipe line] >= 0} {
        if {[llength $line] == 3} {
            lassign $line folder code seconds
            incr done
            set state [expr {$code == 0 ? "done" : "ngspice exit $code"}]
            puts [format "  \[%d/%d\] %s: %s, %d s" $done $total \
                [file tail [file dirname $folder]]/[file tail $folder] $state $seconds]
        } else {
            puts "  $line"
        }
        flush stdout
    }
    catch {close $pipe}
}

# Check how one run ended and return an error reason, or empty
proc sweep::run_error {folder output} {
    set rcfile [file join $folder run.rc]
    if {![file isfile $rcfile]} {
        return "ngspice did not run"
    }
    set code [string trim [slurp $rcfile]]
    if {$code == 124} {
        return "ngspice timed out"
    }
    set log [file join $folder run.log]
    set text [expr {[file isfile $log] ? [slurp $log] : ""}]
    foreach pattern {
        {(?mi)^\s*error[^\n]*}
        {(?i)timestep too small[^\n]*}
        {(?i)simulation\(s\) aborted[^\n]*}
        {(?i)no such file[^\n]*}
    } {
        if {[regexp $pattern $text line]} {
            return "ngspice: [string trim $line]"
        }
    }
    if {$code != 0} {
        return "ngspice exit $code"
    }
    set data [file join $folder $output]
    if {![file isfile $data] || [file size $data] == 0} {
        return "ngspice wrote no $output"
    }
    return ""
}

# Run the oscillator measurement on one waveform file
proc sweep::measure_osc {folder vdd} {
    variable root
    set script [file join $root meas osc.tcl]
    set status [catch {exec tclsh $script [file join $folder osc.dat] -en-high $vdd \
        -ring {} -a-nodes {} -vmid {} -clk {} 2>@1} output options]
    spit [file join $folder meas.txt] "$output\n"
    if {$status} {
        set message "osc.tcl exit status [lindex [dict get $options -errorcode] end]"
        regexp -line {^osc\.tcl:\s*(.+)$} $output -> message
        regsub -all {\S*/build/sweep/} $message {} message
        return [list 0 $message]
    }
    set figures [dict create]
    foreach {-> name value} [regexp -all -line -inline {^\s*(\w+)\s*=\s*(\S+)} $output] {
        dict set figures $name $value
    }
    return [list 1 $figures]
}

# Read the MIM capacitor law from the kit symbol
proc sweep::mim_law {} {
    global env
    set path [file join $env(PDK_ROOT) sky130A libs.tech xschem sky130_fd_pr cap_mim_m3_1.sym]
    if {![regexp {@W \* @L \* ([0-9.eE+-]+) \+ \( @W \+ @L \) \* ([0-9.eE+-]+)} [slurp $path] -> area perimeter]} {
        error "$path: no capacitance law found"
    }
    return [list $area $perimeter]
}

proc sweep::mim_cap {law width length} {
    lassign $law area perimeter
    return [expr {$width * $length * $area + ($width + $length) * $perimeter}]
}

# Solve the law for the side of a square capacitor
proc sweep::mim_side {law capacitance} {
    lassign $law area perimeter
    set b [expr {2.0 * $perimeter}]
    return [expr {(-$b + sqrt($b * $b + 4.0 * $area * $capacitance)) / (2.0 * $area)}]
}

# Read a SPICE number with its scale suffix
proc sweep::spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[tgkmunpf])?[a-z]*$} $text -> number suffix]} {
        error "cannot read the number \"$text\""
    }
    set factor [expr {$suffix eq "" ? 1.0 : [dict get $scale [string tolower $suffix]]}]
    return [expr {$number * $factor}]
}

# Read the value of a capacitor statement in farads
proc sweep::capacitor_value {text name} {
    foreach statement [statements $text] {
        set words [regexp -all -inline {\S+} [join $statement " "]]
        if {[string equal -nocase [lindex $words 0] $name]} {
            return [spice_number [lindex $words 3]]
        }
    }
    error "no capacitor $name"
}

# Least-squares slope of y against x
proc sweep::slope {xs ys} {
    set count [llength $xs]
    if {$count < 2} {
        error "fewer than two points"
    }
    set mx [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set my [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
    }
    return [expr {$sxy / $sxx}]
}

# Interpolate piecewise linearly, extending the end segments
proc sweep::interpolate {xs ys x} {
    set count [llength $xs]
    if {$count < 2} {
        error "fewer than two points"
    }
    set segment 0
    while {$segment < $count - 2 && $x > [lindex $xs $segment+1]} {
        incr segment
    }
    lassign [lrange $xs $segment $segment+1] x0 x1
    lassign [lrange $ys $segment $segment+1] y0 y1
    set outside [expr {$x < [lindex $xs 0] || $x > [lindex $xs end]}]
    return [list [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}] $outside]
}

# Format a number or a placeholder
proc sweep::number {value {format %.3f}} {
    if {![string is double -strict $value]} {
        return "n/a"
    }
    return [format $format $value]
}

# Name the commit and list the tracked files that differ from it, outside runs/ and build/
proc sweep::source_state {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return [list "" {}]
    }
    set status [exec git -C $root status --porcelain --untracked-files=no -- . :!runs :!build]
    set changed {}
    foreach line [split $status \n] {
        if {[string trim $line] ne ""} {
            lappend changed [lindex $line end]
        }
    }
    return [list $commit $changed]
}

proc sweep::source_text {} {
    lassign [source_state] commit changed
    if {$commit eq ""} {
        return "no git commit"
    }
    if {[llength $changed] == 0} {
        return $commit
    }
    return "$commit with uncommitted changes to [llength $changed] tracked files"
}

# Write a markdown table
proc sweep::table {header rows} {
    set lines [list "| [join $header { | }] |" "| [join [lrepeat [llength $header] ---] { | }] |"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

# Write a CSV file, quoting fields that need it
proc sweep::write_csv {path header rows} {
    set lines {}
    foreach row [list $header {*}$rows] {
        set fields {}
        foreach field $row {
            if {[regexp {[,"\n]} $field]} {
                set field "\"[string map {\" \"\"} $field]\""
            }
            lappend fields $field
        }
        lappend lines [join $fields ,]
    }
    spit $path "[join $lines \n]\n"
}
