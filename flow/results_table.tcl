#!/usr/bin/env tclsh
# README results table from the sign-off table

if {[llength $argv] != 2} {
    puts stderr "usage: results_table.tcl TABLE_MD README_MD"
    exit 2
}
lassign $argv table_file readme_file
foreach file [list $table_file $readme_file] {
    if {![file readable $file]} {
        puts stderr "results_table: $file: no such file"
        exit 1
    }
}

# Read the table that signoff wrote
set channel [open $table_file r]
set table [string trim [read $channel]]
close $channel
if {![string match "| Row |*" $table]} {
    puts stderr "results_table: $table_file: not a signoff spec table"
    exit 1
}

# Name the run that made it
# Take the commit of the checkout that the run was made in
set run_tree [file dirname [file normalize $table_file]]
set commit [string trim [exec git -C $run_tree rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git -C $run_tree status --porcelain --untracked-files=no]] ne "" ? " (with uncommitted changes)" : ""}]
set stamp [clock format [file mtime $table_file] -format "%Y-%m-%d %H:%M" -gmt 1]
set block "<!-- results begin: written by flow/results_table.tcl from the spec/table.md of signoff run -->\n"
append block "Figures of `signoff run signoff/taphase.toml` at commit $commit$dirty, $stamp UTC. "
append block "The ring stages are extracted from their Magic layout (capacitance only); the other cells are schematic netlists.\n\n"
append block $table "\n<!-- results end -->"

# Replace the block between the markers
set channel [open $readme_file r]
set text [read $channel]
close $channel
set pattern {<!-- results begin[^>]*-->.*?<!-- results end -->}
if {![regexp $pattern $text]} {
    puts stderr "results_table: $readme_file has no results markers"
    exit 1
}
regsub $pattern $text [string map {\\ \\\\ & \\&} $block] text
set channel [open $readme_file w]
puts -nonewline $channel $text
close $channel
puts "results_table: README table updated from $table_file"
