# taphase mismatch record

# Run osc at tt over the fixed-seed mismatch samples from a clean commit and write a record with
# every row that signoff judged and each sample's main figures.
set usage "usage: mismatch.tcl ?-jobs N? ?-out FOLDER? ?-name NAME?"
array set option {-jobs 6 -out runs -name mismatch}
foreach {key value} $argv {
    if {![info exists option($key)]} {
        puts stderr $usage
        exit 2
    }
    set option($key) $value
}

# Refuse a tree with changes, so the record names what it ran
set status [exec git status --porcelain --untracked-files=no]
if {$status ne ""} {
    puts stderr "mismatch: the tree has uncommitted changes; commit them first"
    exit 1
}
set commit [exec git rev-parse --short HEAD]
set folder build/sweep/$option(-name)
file delete -force $folder
puts "mismatch: osc at tt over the samples, commit $commit, $option(-jobs) jobs"
set started [clock seconds]
set code [catch {exec signoff sim signoff/taphase.toml osc --corner tt -j $option(-jobs) --out $folder \
    >@ stdout 2>@ stderr} message]
if {$code && ![string match *CHILDSTATUS* $::errorCode]} {
    puts stderr "mismatch: signoff sim did not run: $message"
    exit 1
}
set table $folder/spec/table.md
if {![file exists $table]} {
    puts stderr "mismatch: no $table"
    exit 1
}

# Collect each sample's figures
set names {sensor_peak_ua amp_err_pct phase_err_deg thd_dbc a_dc_err_mv pin_dc_err_mv clk_err_pct vagc0_v vagc1_v vagc2_v}
set rows {}
foreach dir [lsort -dictionary [glob -nocomplain -type d $folder/spec/osc/tt_sample_*]] {
    regexp {tt_sample_([0-9]+)$} $dir -> sample
    set figures [dict create]
    if {[file exists $dir/post.log]} {
        set in [open $dir/post.log]
        foreach line [split [read $in] \n] {
            if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
                dict set figures $name $value
            }
        }
        close $in
    }
    set cells [list $sample]
    foreach name $names {
        lappend cells [expr {[dict exists $figures $name] ? [format %.4g [dict get $figures $name]] : "none"}]
    }
    lappend rows "| [join $cells { | }] |"
}
if {[llength $rows] == 0} {
    puts stderr "mismatch: no sample folders in $folder/spec/osc"
    exit 1
}

# Write the record
set in [open $table]
set judged [string trim [read $in]]
close $in
set out [open $option(-out)/$option(-name).md w]
puts $out "# taphase over mismatch at tt\n"
puts $out "The osc bench runs at tt and code 64 over the fixed-seed mismatch samples of the sign-off\
    configuration, on the netlists that sign-off uses (the drawn stage as extracted, the other cells as\
    schematics). A sample whose ring stops prints no figures and shows \"none\".\n"
puts $out "## Run\n"
puts $out "| Item | Value |\n| --- | --- |"
puts $out "| Command | `make mismatch` (`tclsh sweeps/mismatch.tcl -jobs $option(-jobs)`) |"
puts $out "| Commit | $commit |"
puts $out "| Date | [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] |"
puts $out "| Minutes | [expr {([clock seconds] - $started) / 60}] |\n"
puts $out "## Rows as signoff judged them\n"
puts $out "$judged\n"
puts $out "## Samples\n"
puts $out "| Sample | [join $names { | }] |"
puts $out "|[string repeat " --- |" [expr {[llength $names] + 1}]]"
puts $out [join $rows \n]
close $out
puts "mismatch: wrote $option(-out)/$option(-name).md"
