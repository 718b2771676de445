#!/usr/bin/env tclsh
# taphase datasheet tables and curves

package require Tcl 8.6
package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
set usage "usage: datasheet.tcl ?-run SPEC_DIR? ?-doc FILE? ?-what TEXT? ?-commit HASH?\
    ?-codes CSV? ?-startup OSC_DAT? ?-tables-only?"

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

# Datasheet lines: block, signoff row, parameter, conditions, and the source where no cell is a schematic
set lines {
    characteristics main_typ {Sensor peak current, mean of the three} {code 64} {extracted layout}
    characteristics main_corners {Sensor peak current, mean of the three} {code 64} {extracted layout}
    characteristics sensor_code0 {Sensor peak current, mean of the three} {code 0} {extracted layout}
    characteristics sensor_code127 {Sensor peak current, mean of the three} {code 127} {extracted layout}
    characteristics amp_mismatch {Sensor peak current, worst from the mean of the three} {code 64, mismatch} {extracted layout}
    characteristics phase {Phase spacing error from 120 degrees} {code 64} {extracted layout}
    characteristics phase_mismatch {Phase spacing error from 120 degrees} {code 64, mismatch} {extracted layout}
    characteristics thd {THD of the sensor currents, worst of the three} {code 64} {extracted layout}
    characteristics startup {Start-up, en to 90% of final peak} {code 64, settled supply} {extracted layout}
    characteristics range_low {Ring frequency} {code 0} {extracted layout}
    characteristics range_high {Ring frequency} {code 127} {extracted layout}
    characteristics dac_step {Frequency step between adjacent codes} {near 20 MHz} {extracted layout}
    characteristics cal_freq {Frequency error from 20 MHz after calibration} {calibrated code} model
    characteristics tran_freq {Frequency error from 20 MHz, transistors} {calibrated code} {extracted layout}
    characteristics model_agree {Model against transistors, frequency} {calibrated code} {model against schematic}
    characteristics cal_window {clk_osc edges counted in one window} {near 20 MHz} model
    characteristics power {Analog supply power} {calibrated code} {extracted layout}
    characteristics pin_dc {Sensor pin DC from vmid, worst of the three} {code 64} {extracted layout}
    characteristics pin_dc_mismatch {Sensor pin DC from vmid, worst of the three} {code 64, mismatch} {extracted layout}
    characteristics clk_follows_ring {clk_osc frequency from the sensor frequency} {code 64, mismatch} {extracted layout}
    logic logic_bench {Failed checks of the self-checking bench} {} {RTL in Icarus}
    logic logic_reset {Outputs unknown after reset} {} {RTL in Icarus}
    logic flow_setup {Worst setup slack} {ss and ff libraries, 5% derate} {routed block}
    logic flow_hold {Worst hold slack} {ss and ff libraries, 5% derate} {routed block}
    logic flow_route {Routing and antenna violations} {} {routed block}
}

# Parse the command line
set options [dict create -run build/signoff/taphase/spec -doc doc/datasheet.md -what {} -commit {} \
    -codes runs/codes.csv -startup {} -tables-only 0]
for {set index 0} {$index < [llength $argv]} {incr index} {
    set option [lindex $argv $index]
    if {$option eq "-tables-only"} {
        dict set options -tables-only 1
    } elseif {[dict exists $options $option] && $index + 1 < [llength $argv]} {
        dict set options $option [lindex $argv [incr index]]
    } else {
        puts stderr $usage
        exit 2
    }
}
set run_dir [dict get $options -run]
set doc_file [dict get $options -doc]
set table_file [file join $run_dir table.md]
set values_file [file join $run_dir values.csv]
foreach file [list $table_file $values_file $doc_file] {
    if {![file readable $file]} {
        fail "$file: no such file"
    }
}

# Read one whole text file
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Refuse anything but a finite number
proc is_number {text} {
    return [expr {[string is double -strict $text] && ![regexp {[^-+.0-9eE]} $text]}]
}

# Read the row names, texts and corners of the configurations
proc read_configs {root config} {
    set names [dict create]
    set corners {}
    set paths [list $config]
    if {![file readable $config]} {
        fail "$config: no such file"
    }
    foreach included [regexp -all -inline {"[^"]+\.toml"} [lsearch -inline -regexp [split [slurp $config] \n] {^\s*include\s*=}]] {
        lappend paths [file join $root [string trim $included {"}]]
    }
    foreach path $paths {
        set table ""
        set name ""
        set about ""
        foreach line [split "[slurp $path]\n\[end\]" \n] {
            if {[regexp {^\s*\[\[?([^\]]+)\]\]?\s*(#.*)?$} $line -> next]} {
                if {$table eq "spec" && $name ne ""} {
                    dict set names [expr {$about eq "" ? $name : $about}] $name
                }
                if {$table eq "corner" && $name ne "" && $name ni $corners} {
                    lappend corners $name
                }
                lassign [list $next "" ""] table name about
            } elseif {[regexp {^\s*(name|about)\s*=\s*"([^"\\]*)"\s*(#.*)?$} $line -> key value]} {
                set $key $value
            }
        }
    }
    if {[llength $corners] == 0} {
        fail "no \[\[corner\]\] in [join $paths {, }]"
    }
    return [list $names $corners]
}
lassign [read_configs $root [file join $root signoff taphase.toml]] row_names all_corners

# Read the open items that give a reason for a row
proc read_pending {path} {
    set reasons [dict create]
    if {![file readable $path]} {
        return $reasons
    }
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[regexp {^(\S+)\s+(.*\S)\s*$} $line -> key reason]} {
            lassign [split $key :] config check item
            if {$check eq "spec" && [string match $config taphase]} {
                dict set reasons $item $reason
            }
        }
    }
    return $reasons
}
set pending [read_pending [file join $root signoff pending]]

# Read the specification table
set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
set table_lines [split [string trimright [slurp $table_file]] \n]
if {[lindex $table_lines 0] ne $header || ![regexp {^(\|---)+\|$} [lindex $table_lines 1]]} {
    fail "$table_file: not a signoff spec table"
}
set table_rows {}
set number 2
foreach line [lrange $table_lines 2 end] {
    incr number
    set cells [split [string map {\\| \x01} $line] |]
    if {[llength $cells] != 10 || [lindex $cells 0] ne "" || [lindex $cells end] ne ""} {
        fail "$table_file line $number: not 8 cells"
    }
    lassign [lmap cell [lrange $cells 1 end-1] {string trim [string map {\x01 |} $cell]}] \
        about limit worst unit where least greatest status
    if {![regexp {^(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?$} $status]} {
        fail "$table_file line $number: unknown status \"$status\""
    }
    foreach cell [list $worst $least $greatest] {
        if {$cell ne "" && ![is_number $cell]} {
            fail "$table_file line $number: \"$cell\" is not a number"
        }
    }
    if {($worst eq "") != ($status eq "not measured")} {
        fail "$table_file line $number: status \"$status\" with worst \"$worst\""
    }
    lappend table_rows [dict create about $about limit $limit worst $worst unit $unit \
        least $least greatest $greatest status $status line $number]
}
if {[llength $table_rows] == 0} {
    fail "$table_file: no rows"
}

# Read the values, one group of lines a row
set value_lines [split [string trimright [slurp $values_file]] \n]
if {[string trimright [lindex $value_lines 0] \r] ne "row,where,value,unit,netlist"} {
    fail "$values_file: not a signoff values file"
}
set groups {}
set group_names {}
set number 1
foreach line [lrange $value_lines 1 end] {
    incr number
    if {[catch {csv::split [string trimright $line \r]} fields] || [llength $fields] != 5} {
        fail "$values_file line $number: not 5 fields"
    }
    lassign $fields name where value unit netlist
    if {$name eq "" || $where eq "" || ![is_number $value] || $netlist ni {schematic layout configured}} {
        fail "$values_file line $number: unparsed \"$line\""
    }
    if {$name ne [lindex $group_names end]} {
        if {$name in $group_names} {
            fail "$values_file line $number: row $name is split"
        }
        lappend group_names $name
        lappend groups [dict create name $name unit $unit values {}]
    }
    set group [lindex $groups end]
    if {$unit ne [dict get $group unit]} {
        fail "$values_file line $number: unit $unit, earlier $name lines have [dict get $group unit]"
    }
    dict lappend group values [list $value $where $netlist]
    lset groups end $group
}

# Pair each measured table row with its group, which signoff writes in the same order
set rows [dict create]
set next 0
foreach row $table_rows {
    set about [dict get $row about]
    if {[dict get $row worst] eq ""} {
        if {![dict exists $row_names $about]} {
            puts "datasheet: \"$about\" is not measured and in no configuration, left out"
            continue
        }
        dict set row name [dict get $row_names $about]
        dict set row values {}
    } else {
        if {$next >= [llength $groups]} {
            fail "$table_file line [dict get $row line]: measured, but $values_file has no more rows"
        }
        set group [lindex $groups $next]
        incr next
        set numbers [lmap entry [dict get $group values] {lindex $entry 0}]
        set least [format %.5g [tcl::mathfunc::min {*}$numbers]]
        set greatest [format %.5g [tcl::mathfunc::max {*}$numbers]]
        if {$least ne [dict get $row least] || $greatest ne [dict get $row greatest] \
                || [dict get $group unit] ne [dict get $row unit]} {
            fail "$table_file line [dict get $row line] does not match the values of row [dict get $group name]"
        }
        if {[dict exists $row_names $about] && [dict get $row_names $about] ne [dict get $group name]} {
            fail "$table_file line [dict get $row line] is row [dict get $row_names $about], its values are [dict get $group name]"
        }
        dict set row name [dict get $group name]
        dict set row values [dict get $group values]
    }
    dict set rows [dict get $row name] $row
}
if {$next != [llength $groups]} {
    fail "$values_file has rows that $table_file does not list"
}
puts "datasheet: [llength $table_rows] rows in $table_file, [llength $groups] of them with values"

# Name the run: the checkout's commit when the tables were written
set stamp [file mtime $table_file]
set date [clock format $stamp -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set commit [dict get $options -commit]
if {$commit eq ""} {
    set tree [file dirname [file normalize $table_file]]
    if {[catch {exec git -C $tree rev-parse --short HEAD} head]} {
        fail "$run_dir is in no git checkout; name its commit with -commit"
    }
    set before [clock format $stamp -format "%Y-%m-%dT%H:%M:%S+0000" -gmt 1]
    set commit [exec git -C $tree rev-list -1 --abbrev-commit --first-parent --before=$before HEAD]
    if {$commit eq ""} {
        fail "no commit of $tree precedes the run of $date; name it with -commit"
    }
    if {$commit ne $head} {
        puts "datasheet: HEAD $head is newer than the run, which is taken to be at $commit"
    }
    if {[exec git --no-optional-locks -C $tree status --porcelain --untracked-files=no] ne ""} {
        append commit ", in a checkout with uncommitted changes"
    }
}
set what [dict get $options -what]
if {$what eq ""} {
    set what [expr {[file normalize $run_dir] eq [file normalize build/signoff/taphase/spec]
        ? "`signoff run signoff/taphase.toml`" : "the signoff run in `$run_dir`"}]
}
set origin "$what at commit $commit, $date"

# Format a number for a table cell
proc figure {value} {
    if {$value eq ""} {
        return ""
    }
    return [format %.4g $value]
}

# Order corners as the configuration lists them
proc by_corner {all_corners first second} {
    set one [lsearch -exact $all_corners $first]
    set other [lsearch -exact $all_corners $second]
    return [expr {$one < 0 || $other < 0 ? [string compare $first $second] : $one - $other}]
}

# Describe where a row's values were taken
proc coverage {values all_corners} {
    set corners {}
    set samples [dict create]
    foreach entry $values {
        set where [lindex $entry 1]
        if {[regexp {^([^\s,]+)[\s,].*sample} $where -> corner]} {
            dict incr samples $corner
        } elseif {[lindex $where 0] ni $corners} {
            lappend corners [lindex $where 0]
        }
    }
    set corners [lsort -command [list by_corner $all_corners] $corners]
    set words {}
    if {[llength $corners] == [llength $all_corners] && [llength $all_corners] > 1
            && [lsort $corners] eq [lsort $all_corners]} {
        lappend words "every corner"
    } elseif {[llength $corners]} {
        lappend words [join $corners ", "]
    }
    dict for {corner count} $samples {
        lappend words "$count samples at $corner"
    }
    return [join $words ", "]
}

# Name where the figures come from
#
# A row of the model keeps its own source, because signoff names the netlist of the bench's cells
# and the cal bench's cells are the ones that the model is fitted to.
proc source_of {values fallback} {
    if {[llength $values] > 0 && [string match model* $fallback]} {
        return $fallback
    }
    set names {}
    foreach entry $values {
        set name [dict get {schematic schematic layout {extracted layout} configured {}} [lindex $entry 2]]
        if {$name eq ""} {
            set name $fallback
        }
        if {$name ni $names} {
            lappend names $name
        }
    }
    return [join $names ", "]
}

# Take min, typical and max of a row
proc spread {values} {
    set typical {}
    set numbers {}
    foreach entry $values {
        lassign $entry value where
        lappend numbers $value
        if {$where eq "tt"} {
            lappend typical $value
        }
    }
    set typ [expr {[llength $typical] == 1 ? [lindex $typical 0] : ""}]
    if {[llength $numbers] == 0 || ([llength $numbers] == 1 && $typ ne "")} {
        return [list "" $typ ""]
    }
    return [list [tcl::mathfunc::min {*}$numbers] $typ [tcl::mathfunc::max {*}$numbers]]
}

# Build the characteristics and logic tables
set blocks [dict create]
set absent {}
dict set blocks characteristics "| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Status | Source |\n|---|---|---|---|---|---|---|---|---|\n"
dict set blocks logic "| Figure | Conditions | Value | Unit | Limit | Status | Source |\n|---|---|---|---|---|---|---|\n"
foreach {block name label conditions fallback} $lines {
    if {![dict exists $rows $name]} {
        set cells [list $label $conditions {*}[lrepeat [expr {$block eq "logic" ? 3 : 5}] ""] "not in this run" ""]
        dict append blocks $block "| [join $cells { | }] |\n"
        continue
    }
    set row [dict get $rows $name]
    set values [dict get $row values]
    set where [expr {$block eq "logic" ? "" : [coverage $values $all_corners]}]
    set conditions [join [lsearch -all -inline -not [list $conditions $where] ""] ", "]
    set status [dict get $row status]
    if {$status eq "not measured"} {
        set reason [expr {[dict exists $pending $name] ? [dict get $pending $name] : "no reason is recorded in signoff/pending"}]
        lappend absent $block $label $conditions $reason
    }
    set source [source_of $values $fallback]
    if {$block eq "logic"} {
        lassign [spread $values] low typ high
        set value [expr {$low eq "" ? [figure $typ] : "[figure $low] to [figure $high]"}]
        set cells [list $label $conditions $value]
    } else {
        set cells [list $label $conditions {*}[lmap number [spread $values] {figure $number}]]
    }
    lappend cells [dict get $row unit] [dict get $row limit] $status $source
    dict append blocks $block "| [join $cells { | }] |\n"
}

# Add the reasons for what has no figure
foreach block {characteristics logic} {
    set notes ""
    foreach {where label conditions reason} $absent {
        if {$where eq $block} {
            append notes "- [join [lsearch -all -inline -not [list $label $conditions] ""] {, }]: $reason\n"
        }
    }
    if {$notes ne ""} {
        dict append blocks $block "\nThese figures were not measured, for the reasons on the pending list:\n\n$notes"
    }
    dict set blocks $block "Written by flow/datasheet.tcl from $origin.\n\n[dict get $blocks $block]"
}

# Draw the curves and write their captions
if {![dict get $options -tables-only]} {
    set plot [file join $root flow plot_datasheet.tcl]
    set doc_dir [file dirname $doc_file]
    set startup [dict get $options -startup]
    if {$startup eq ""} {
        set startup [file join $run_dir osc tt osc.dat]
    }
    set codes [dict get $options -codes]
    foreach {kind input png} [list \
            codes $codes datasheet_codes.png \
            startup $startup datasheet_startup.png \
            thd $values_file datasheet_thd.png] {
        if {[catch {exec [info nameofexecutable] $plot $kind $input [file join $doc_dir $png] >@ stdout 2>@ stderr}]} {
            fail "no $kind curve"
        }
    }

    # Name the record of the code sweep by its title
    set record [file rootname $codes].md
    set record_name "`$codes`"
    if {[file readable $record] && [regexp {^# ([^\n]+)} [slurp $record] -> title]} {
        set record_name "the record \"$title\""
        if {[regexp {\| Commit \| (\w+) \|} [slurp $record] -> record_commit]} {
            append record_name " (commit $record_commit)"
        }
    }
    dict set blocks figure-codes "!\[Ring frequency against code\](datasheet_codes.png)\n\nRing frequency\
        against code at each corner, from $record_name, written by flow/datasheet.tcl. Only the\
        codes of the record are measured, and the lines between them are straight. The dashed line is\
        20 MHz, and the dotted lines are 17 and 23 MHz."
    set startup_origin [expr {[dict get $options -startup] eq "" ? "the osc bench of $origin" : "`$startup`"}]
    dict set blocks figure-startup "!\[Sensor currents after en\](datasheet_startup.png)\n\nThe\
        current of iout_p0 and the peak of each cycle of the three sensor currents after en rises, at\
        tt and code 64, from $startup_origin, written by flow/datasheet.tcl."
    dict set blocks figure-thd "!\[THD at each corner\](datasheet_thd.png)\n\nWorst THD of the three\
        sensor currents at each corner, code 64, from the thd row of $origin, written by\
        flow/datasheet.tcl. The dashed line is the limit and the dotted line the stretch goal."
}

# Replace each generated block of the datasheet
set text [slurp $doc_file]
dict for {name content} $blocks {
    set pattern "<!-- generated begin: $name -->\n.*?<!-- generated end: $name -->"
    if {[regexp -all $pattern $text] != 1} {
        fail "$doc_file has no single block $name between generated markers"
    }
    set block "<!-- generated begin: $name -->\n[string trimright $content]\n<!-- generated end: $name -->"
    regsub $pattern $text [string map {\\ \\\\ & \\&} $block] text
    puts "datasheet: block $name written"
}
set channel [open $doc_file w]
puts -nonewline $channel $text
close $channel
puts "datasheet: $doc_file updated from $origin"
