# taphase model fit tests

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {pass body error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model fit.tcl]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

# Compare a number against an expected value
proc within {value expected tolerance} {
    if {![string is double -strict $value]} {
        return "not a number: $value"
    }
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected +/- $tolerance"
}

# Write a text into a temporary file and return its path
proc scratch {name text} {
    set path [makeFile $text $name]
    return $path
}

# Corner header

test corner-1.1 {vdd and temperature from a header} -body {
    fit::corner [scratch header_ok.spice "* run\n.include models.spice\n.temp -20\n.param vdd=1.7\n"]
} -result {vdd 1.7 temp -20}

test corner-1.2 {a header without .param vdd is an error} -body {
    fit::corner [scratch header_novdd.spice "* run\n.temp 27\n"]
} -returnCodes error -match glob -result {*no .param vdd line}

test corner-1.3 {a header without .temp is an error} -body {
    fit::corner [scratch header_notemp.spice "* run\n.param vdd=1.8\n"]
} -returnCodes error -match glob -result {*no .temp line}

test corner-2.1 {reference current is PTAT, 10 uA at 27 C} -body {
    list [within [fit::iref 27] 10e-6 1e-12] [within [fit::iref 85] 11.9324e-6 1e-10]
} -result {ok ok}

# Code levels

test code-1.1 {bits from code6 down to code0} -body {
    fit::code_levels 46 1.8
} -result {0 1.8 0 1.8 1.8 1.8 0}

test code-1.2 {DAC current adds the set bits' weights} -body {
    set parameters [dict create dac_base 74.0 dac_divisor 112.0]
    foreach bit {0 1 2 3 4 5 6} {
        dict set parameters dac_w$bit [expr {double(1 << $bit)}]
    }
    within [fit::inbias $parameters 64 10e-6] [expr {10e-6 * 138.0 / 112.0}] 1e-15
} -result ok

# Fits

test line-1.1 {least-squares line through exact points} -body {
    lassign [fit::line {0 1 2 3} {1 3 5 7}] a b
    list [within $a 1.0 1e-12] [within $b 2.0 1e-12]
} -result {ok ok}

test line-1.2 {a line needs two distinct abscissae} -body {
    fit::line {1 1} {2 3}
} -returnCodes error -result {a line needs two distinct abscissae}

test law-1.1 {power law through exact points} -body {
    set xs {5e-6 10e-6 20e-6}
    set ys [lmap x $xs {expr {3e-5 * pow($x / 10e-6, 0.9)}}]
    lassign [fit::power_law $xs $ys 10e-6] value exponent worst
    list [within $value 3e-5 1e-12] [within $exponent 0.9 1e-9] [within $worst 0.0 1e-9]
} -result {ok ok ok}

test law-1.2 {power law refuses a non-positive value} -body {
    fit::power_law {1 2} {1 -1} 1
} -returnCodes error -match glob -result {a power law needs positive values*}

test knee-1.1 {tanh knee recovered from its compression} -body {
    set knee 0.05
    set x 0.04
    set ratio [expr {tanh($x / (2.0 * $knee)) / ($x / (2.0 * $knee))}]
    within [fit::tanh_knee $x $ratio] $knee 1e-9
} -result ok

test knee-1.2 {a ratio of one has no knee} -body {
    fit::tanh_knee 0.04 1.0
} -returnCodes error -match glob -result {compression ratio 1.0 is not between 0 and 1}

test sweep-1.1 {odd part and slope of a sweep} -body {
    set xs {-0.005 0 0.005}
    set ys {-1.1e-6 0.1e-6 0.9e-6}
    list [within [fit::odd $xs $ys 0.005] 1e-6 1e-15] [within [fit::slope $xs $ys 0.005] 2e-4 1e-12]
} -result {ok ok}

test sweep-1.2 {a missing sweep point is an error} -body {
    fit::at {0 0.005} {1 2} 0.01
} -returnCodes error -result {no sweep point at 0.01}

test solve-1.1 {small linear system} -body {
    lmap value [fit::solve {{2 1 0} {1 3 1} {0 1 4}} {3 5 5}] {within $value 1.0 1e-12}
} -result {ok ok ok}

test complex-1.1 {one pole at its corner} -body {
    set z [fit::pole 1e8 1e-8]
    list [within [fit::cabs $z] [expr {sqrt(0.5)}] 1e-12] [within [fit::phase $z] [expr {-acos(-1) / 4}] 1e-12]
} -result {ok ok}

test feed-1.1 {feedthrough of a high-pass and a pole gives its response again} -body {
    set omega [expr {2.0 * [fit::pi] * 20e6}]
    set w2 [expr {2.0 * [fit::pi] * (40e6 - 100e3)}]
    set slope -2e-5
    proc response {weight high low slope w} {
        fit::cmul [fit::cdiv [list 0.0 [expr {$weight * $slope * $w * $high}]] [list 1.0 [expr {$w * $high}]]] \
            [fit::pole $w $low]
    }
    set ring [response -0.3 4e-9 3e-9 $slope $omega]
    set double [response -0.3 4e-9 3e-9 $slope $w2]
    lassign [fit::feed_fit $ring $double $slope $omega] weight high low
    list [within [fit::cabs [fit::csub [response $weight $high $low $slope $omega] $ring]] 0.0 1e-12] \
        [within [fit::cabs [fit::csub [response $weight $high $low $slope $w2] $double]] 0.0 1e-9]
} -result {ok ok}

# Deck output

test run-1.1 {echoed figures of a deck are read} -body {
    set work [makeDirectory deck]
    set figures [fit::run_deck $work echo "taphase fit test\nr1 a 0 1k\n.control\nop\necho \"pair = 1.5 -2e-3\"\necho \"one = 4\"\n.endc\n.end"]
    list [dict get $figures pair] [dict get $figures one]
} -result {{1.5 -2e-3} 4}

test run-1.2 {a deck with an ngspice error fails} -body {
    set work [makeDirectory deck_error]
    fit::run_deck $work bad "taphase fit test\nr1 a 0 1k\n.control\nop\nprint v(nosuch)\n.endc\n.end"
} -returnCodes error -match glob -result {bad.sp: *not available*}

cleanupTests
