# taphase sweep support

package require Tcl 8.6

namespace eval sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits signoff/taphase.limits.toml
    variable leaf_cells {taphase_ota taphase_gl taphase_dac taphase_comp taphase_vmid}
    variable spiceinit {
        set num_threads=1
        set ng_nomodcheck
        set norefvalue
        set numdgt=10
        set ngbehavior=hsa
    }
    variable run_timeout 3600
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

# Return the path of an input, from the snapshot once it is taken
proc sweep::input {file} {
    variable root
    variable inputs
    if {[info exists inputs] && [dict exists $inputs $file]} {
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
    variable root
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
    set lines {}
    foreach statement $statements {
        lappend lines {*}$statement
    }
    return [join $lines \n]
}

# Return the statements whose first word matches a pattern
proc sweep::pick {text pattern} {
    set picked {}
    foreach statement [statements $text] {
        set name [lindex [regexp -inline {\S+} [lindex $statement 0]] 0]
        if {[regexp -nocase $pattern $name]} {
            lappend picked $statement
        }
    }
    if {[llength $picked] == 0} {
        error "no statement matches $pattern"
    }
    return [join_statements $picked]
}

# Drop the statements whose first word matches a pattern
proc sweep::drop {text pattern} {
    set kept {}
    set dropped 0
    foreach statement [statements $text] {
        set name [lindex [regexp -inline {\S+} [lindex $statement 0]] 0]
        if {[regexp -nocase $pattern $name]} {
            incr dropped
        } else {
            lappend kept $statement
        }
    }
    if {$dropped == 0} {
        error "no statement matches $pattern"
    }
    return [list [join_statements $kept] $dropped]
}

# Parse a TOML scalar or inline table
proc sweep::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"(.*)"$} $text -> inner]} {
        return $inner
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table [dict create]
        foreach pair [split $inner ,] {
            if {![regexp {^\s*(\w+)\s*=\s*(.+?)\s*$} $pair -> key value]} {
                error "cannot read inline table entry \"$pair\""
            }
            dict set table $key [toml_value $value]
        }
        return $table
    }
    if {![string is double -strict $text]} {
        error "cannot read TOML value \"$text\""
    }
    return $text
}

# Read the [[corner]] blocks of the limits file
proc sweep::read_corners {} {
    variable limits
    set corners {}
    set current {}
    set inside 0
    foreach line [split [slurp $limits] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {[regexp {^\[} $line]} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current [dict create]
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$limits: cannot read \"$line\""
        }
        regsub {\s+#.*$} $value {} value
        dict set current $key [toml_value $value]
    }
    if {$inside} {
        lappend corners $current
    }

    # Check the keys
    set known {name process vdd temp res cap params}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$limits: a corner has no $key"
            }
        }
        foreach key [dict keys $corner] {
            if {$key ni $known} {
                error "$limits: corner [dict get $corner name] has unknown key $key"
            }
        }
    }
    if {[llength $corners] == 0} {
        error "$limits: no corners"
    }
    return $corners
}

# Select corners by name, in the order asked
proc sweep::select_corners {corners names} {
    set selected {}
    foreach name $names {
        set found 0
        foreach corner $corners {
            if {[dict get $corner name] eq $name} {
                lappend selected $corner
                set found 1
            }
        }
        if {!$found} {
            error "no corner $name in the limits file"
        }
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
    set res nom
    set cap nom
    set rescap typical
    set capcorner typical
    if {[dict exists $corner res]} {
        set res [dict get $corner res]
        set rescap $res
    }
    if {[dict exists $corner cap]} {
        set cap [dict get $corner cap]
        set capcorner $cap
    }

    set files [list \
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
        rescap/res_${rescap}__cap_${capcorner}__lin.spice]

    set lines [list "* corner [corner_label $corner]"]
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach file $files {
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

# Return the kit standard-cell netlist
proc sweep::cell_library {} {
    global env
    set path [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    return $path
}

# Return the include lines of the leaf netlists
proc sweep::leaf_includes {cells} {
    variable root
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
    file mkdir $folder
    set init {}
    foreach line [split [string trim $spiceinit] \n] {
        lappend init [string trim $line]
    }
    spit [file join $folder .spiceinit] "[join $init \n]\n"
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
    set code [string trim [slurp_abs $rcfile]]
    if {$code == 124} {
        return "ngspice timed out"
    }
    set log [file join $folder run.log]
    set text [expr {[file isfile $log] ? [slurp_abs $log] : ""}]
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
    if {![file isfile [file join $folder $output]] || [file size [file join $folder $output]] == 0} {
        return "ngspice wrote no $output"
    }
    return ""
}

proc sweep::slurp_abs {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run the oscillator measurement on one waveform file
proc sweep::measure_osc {folder vdd} {
    variable root
    set script [file join $root meas osc.tcl]
    set file [file join $folder osc.dat]
    set status [catch {exec tclsh $script $file -en-high $vdd 2>@1} output options]
    spit [file join $folder meas.txt] "$output\n"
    if {$status} {
        set message "osc.tcl exit status [lindex [dict get $options -errorcode] end]"
        foreach line [split $output \n] {
            if {[regexp {^osc\.tcl:\s*(.+)$} $line -> text]} {
                set message $text
                break
            }
        }
        regsub -all {\S*/build/sweep/} $message {} message
        return [list 0 $message]
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list 1 $figures]
}

# Read the MIM capacitor law from the kit symbol
proc sweep::mim_law {} {
    global env
    set path [file join $env(PDK_ROOT) sky130A libs.tech xschem sky130_fd_pr cap_mim_m3_1.sym]
    set text [slurp_abs $path]
    if {![regexp {@W \* @L \* ([0-9.eE+-]+) \+ \( @W \+ @L \) \* ([0-9.eE+-]+)} $text -> area perimeter]} {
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
    set factor 1.0
    if {$suffix ne ""} {
        set factor [dict get $scale [string tolower $suffix]]
    }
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
    set mx 0.0
    set my 0.0
    foreach x $xs y $ys {
        set mx [expr {$mx + $x / $count}]
        set my [expr {$my + $y / $count}]
    }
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
    set x0 [lindex $xs $segment]
    set x1 [lindex $xs $segment+1]
    set y0 [lindex $ys $segment]
    set y1 [lindex $ys $segment+1]
    set outside [expr {$x < [lindex $xs 0] || $x > [lindex $xs end]}]
    return [list [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}] $outside]
}

# Format a number or a placeholder
proc sweep::number {value {format %.3f}} {
    if {$value eq "" || ![string is double -strict $value]} {
        return "n/a"
    }
    return [format $format $value]
}

# Describe the source revision
proc sweep::revision {} {
    variable root
    set dirty [expr {[catch {exec git -C $root status --porcelain -- . :!build :!runs} status] || $status ne ""}]
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        set count [llength [split [string trim $status] \n]]
        return "uncommitted (no commit yet, $count paths untracked or changed)"
    }
    if {!$dirty} {
        return $commit
    }
    catch {exec git -C $root diff --shortstat HEAD} stat
    set untracked 0
    foreach line [split $status \n] {
        if {[string match "??*" $line]} {
            incr untracked
        }
    }
    return "uncommitted on $commit ([string trim $stat], $untracked untracked)"
}

# Write a markdown table
proc sweep::table {header rows} {
    set lines [list "| [join $header { | }] |"]
    set rule {}
    foreach column $header {
        lappend rule ---
    }
    lappend lines "| [join $rule { | }] |"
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
