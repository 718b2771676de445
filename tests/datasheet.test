# taphase datasheet generator tests

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {pass body error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases datasheet]
set root [file dirname $here]
set work [makeDirectory datasheet_work]

# Run the generator on a case folder with a fresh copy of a document
proc generate {folder {doc doc.md}} {
    global root cases work
    file copy -force [file join $cases $doc] [file join $work datasheet.md]
    lassign [chan pipe] error_read error_write
    set command [list [info nameofexecutable] [file join $root flow datasheet.tcl] -tables-only \
        -run [file join $cases $folder] -doc [file join $work datasheet.md] -commit abc1234 -what "the case $folder"]
    set pipe [open |[list {*}$command 2>@ $error_write] r]
    close $error_write
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set errors [read $error_read]
    close $error_read
    set channel [open [file join $work datasheet.md] r]
    set text [read $channel]
    close $channel
    return [dict create status $status stdout $output stderr $errors text $text]
}

# Find the table line of a parameter
proc line_of {text label} {
    return [lsearch -inline -all [split $text \n] "| $label |*"]
}

# Tables from a good run

test datasheet-1.1 {start-up takes min and max over the corners and typical at tt} -body {
    set result [generate good]
    list [dict get $result status] [line_of [dict get $result text] {Start-up, en to 90% of final peak}]
} -result {0 {{| Start-up, en to 90% of final peak | code 64, settled supply, every corner | 0.1039 | 0.1502 | 0.257 | us | at most 2 | met on the schematic | schematic |}}}

test datasheet-1.2 {negative figures keep their order} -body {
    line_of [dict get [generate good] text] {THD of the sensor currents, worst of the three}
} -result {{| THD of the sensor currents, worst of the three | code 64, every corner | -43.76 | -41.96 | -37.15 | dBc | at most -26 | met on the schematic | schematic |}}

test datasheet-1.3 {mismatch row has no typical value and names its samples} -body {
    lindex [line_of [dict get [generate good] text] {Phase spacing error from 120 degrees}] 1
} -result {| Phase spacing error from 120 degrees | code 64, mismatch, 3 samples at tt | 0.4205 |  | 13.72 | deg | at most 2 | missed on the schematic | schematic |}

test datasheet-1.4 {row the run did not measure is written with a reason} -body {
    set text [dict get [generate good] text]
    list [line_of $text {clk_osc edges counted in one window}] \
        [llength [lsearch -all [split $text \n] {- clk_osc edges counted in one window, near 20 MHz: ?*}]]
} -result {{{| clk_osc edges counted in one window | near 20 MHz |  |  |  | counts | at least 256 | not measured |  |}} 1}

test datasheet-1.5 {row missing from the run says so} -body {
    line_of [dict get [generate good] text] {Analog supply power}
} -result {{| Analog supply power | calibrated code |  |  |  |  |  | not in this run |  |}}

test datasheet-1.6 {logic figure and the run named in the block} -body {
    set text [dict get [generate good] text]
    list [line_of $text {Failed checks of the self-checking bench}] \
        [string match "*Written by flow/datasheet.tcl from the case good at commit abc1234, *" $text]
} -result {{{| Failed checks of the self-checking bench |  | 0 | failures | at most 0 | met | RTL in Icarus |}} 1}

# Inputs that must fail

test datasheet-2.1 {missing values file fails and leaves the document} -body {
    set result [generate missing]
    list [dict get $result status] [string match "*values.csv: no such file*" [dict get $result stderr]] \
        [string match "*Written by*" [dict get $result text]]
} -result {1 1 0}

test datasheet-2.2 {garbled value fails naming its line} -body {
    set result [generate garbled]
    list [dict get $result status] [string match "*values.csv line 12: unparsed*" [dict get $result stderr]]
} -result {1 1}

test datasheet-2.3 {table line with a cell missing fails} -body {
    set result [generate short]
    list [dict get $result status] [string match "*table.md line 5: not 8 cells*" [dict get $result stderr]]
} -result {1 1}

test datasheet-2.4 {table and values that disagree fail} -body {
    set result [generate disagree]
    list [dict get $result status] [string match "*line 3 does not match the values of row startup*" [dict get $result stderr]]
} -result {1 1}

test datasheet-2.5 {document without a block fails} -body {
    set result [generate good doc_no_logic.md]
    list [dict get $result status] [string match "*no single block logic*" [dict get $result stderr]] \
        [string match "*Written by*" [dict get $result text]]
} -result {1 1 0}

removeDirectory datasheet_work
cleanupTests
