#!/usr/bin/env tclsh
# taphase characterisation sweeps

package require Tcl 8.6

set usage "usage: sweep.tcl spread|critical|codes|crossings|powerup ?-jobs N? ?-out FOLDER? ?-benches {BENCH ...}? ?-delays {US ...}?"
set sweep [lindex $argv 0]
array set option {-jobs 2 -out runs -benches {ota kick servo range} -delays {2 4 6}}
if {$sweep ni {spread critical codes crossings powerup} || [llength $argv] % 2 != 1} {
    puts stderr $usage
    exit 2
}
foreach {key value} [lrange $argv 1 end] {
    if {![info exists option($key)]} {
        puts stderr $usage
        exit 2
    }
    set option($key) $value
}
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Refuse a record in runs/ from a tree with changes, so the record names what it ran
set commit [exec git rev-parse --short HEAD]
set changed [exec git status --porcelain --untracked-files=no]
if {$changed ne ""} {
    if {[file normalize $option(-out)] eq [file normalize runs]} {
        puts stderr "$sweep: the tree has uncommitted changes; commit them first, or give -out FOLDER"
        exit 1
    }
    append commit " with uncommitted changes"
}
set work build/sweep/$sweep
file delete -force $work
file mkdir $work $option(-out)
set started [clock seconds]

# Run signoff sim and collect the figures it prints for each bench and corner
proc signoff_sim {config benches args} {
    global work option
    set folder sim
    if {[lindex $args 0] eq "-folder"} {
        set args [lassign $args -> folder]
    }
    set command [list signoff sim $config {*}$benches {*}$args --samples 0 -j $option(-jobs) --out $work/$folder]
    puts "sweep: [join $command]"
    set log [open $work/$folder.log w]
    set pipe [open |[concat $command 2>@1] r]
    set figures [dict create]
    while {[gets $pipe line] >= 0} {
        puts $log $line
        puts "  $line"
        # A run at a parameter (--at) prints it after the corner, and its figures keep it as a suffix
        if {[regexp {^(\w+) (\w+)( \S+)?: (\w+=.*)$} $line -> bench corner at text]} {
            foreach {-> name value} [regexp -all -inline {(\w+)=([^,\s]+)} $text] {
                dict set figures $corner $bench.$name$at $value
            }
        }
    }
    close $log
    if {[catch {close $pipe} message details] && [lindex [dict get $details -errorcode] 0] ne "CHILDSTATUS"} {
        error "signoff sim did not run: $message"
    }
    if {[dict size $figures] == 0} {
        error "signoff sim printed no figures (see $work/$folder.log)"
    }
    return $figures
}

proc figure {figures corner name {format %.4g}} {
    if {![dict exists $figures $corner $name]} {
        return none
    }
    return [format $format [dict get $figures $corner $name]]
}

# List the corners of one TOML file as name and MIM corner pairs
proc corners {config} {
    set reader {import sys, tomllib; print(" ".join(c["name"] + " " + c.get("cap", "nom") for c in tomllib.load(open(sys.argv[1], "rb")).get("corner", [])))}
    return [exec python3 -c $reader $config]
}

proc table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat { --- |} [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

# Write runs/NAME.md with its run table, and the rows as runs/NAME.csv
proc write_record {title text sections header rows} {
    global sweep option commit started argv
    set out [open $option(-out)/$sweep.md w]
    puts $out "# $title\n\n[join $text "\n\n"]\n"
    puts $out "## Run\n"
    puts $out [table {Item Value} [list \
        [list Command "`make $sweep` (`tclsh sweeps/sweep.tcl [join $argv]`)"] \
        [list Commit $commit] \
        [list Date "[clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] UTC"] \
        [list Minutes [expr {([clock seconds] - $started) / 60}]]]]
    foreach {heading body} $sections {
        puts $out "\n## $heading\n\n[join $body "\n\n"]"
    }
    close $out
    set out [open $option(-out)/$sweep.csv w]
    foreach row [list $header {*}$rows] {
        puts $out [join $row ,]
    }
    close $out
    puts "$sweep: wrote $option(-out)/$sweep.md and $sweep.csv"
}

# Read the square MIM law of the kit at a capacitance corner: C = ca (side + dw)^2
proc mim_law {cap} {
    global env
    set file [open $env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/parameters_cap_$cap.spice]
    set text [read $file]
    close $file
    foreach name {ca dw} {
        if {![regexp "sw_cap_mim_$name = \\{(\[-+.0-9e]+)\\+corner_factor\\*(\[-+.0-9e]+)\\}" $text -> base shift]} {
            error "parameters_cap_$cap.spice: no sw_cap_mim_$name"
        }
        set law($name) [expr {$base + $shift}]
    }
    return [list $law(ca) [expr {$law(dw) * 1e6}]]
}

proc mim {law side} {
    lassign $law ca dw
    return [expr {$ca * ($side + $dw) ** 2}]
}

# Sum the capacitors that touch a net in a SPICE text
proc wiring {text net} {
    set total 0.0
    foreach line [split $text \n] {
        if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)(f?)\s*$} $line -> one two value femto]
                && $net in [list $one $two]} {
            set total [expr {$total + $value * ($femto eq "f" ? 1e-15 : 1.0)}]
        }
    }
    return $total
}

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# --- critical ---------------------------------------------------------------------------------

proc sweep_critical {} {
    global work
    set stage [slurp spice/taphase_stage.spice]
    if {![regexp -line {^xc1 a vssa sky130_fd_pr__cap_mim_m3_1 W=([0-9.]+) L=([0-9.]+)} $stage -> c1_side c1_length]
            || $c1_side != $c1_length
            || ![regexp -line {^xc2 b vssa sky130_fd_pr__cap_mim_m3_1 W=([0-9.]+) L=([0-9.]+)} $stage -> c2_side c2_length]
            || $c2_side != $c2_length} {
        error "spice/taphase_stage.spice: no square xc1 on a or xc2 on b"
    }

    # Write the scratch core: aux tails off, and a capacitor on each a node for the C1 side
    set core [slurp spice/taphase_core.spice]
    if {[regsub -all -line {^(xaux\d \S+ \S+) nbias } $core {\1 vssa } core] != 3} {
        error "spice/taphase_core.spice: three xaux instances with nbias third expected"
    }
    set extra [list \
        "* C1 side sweep: each a node gets what a C1 of c1_side adds over the drawn $c1_side um" \
        ".param c1_extra = {sw_cap_mim_ca*((c1_side + sw_cap_mim_dw*1e6)**2 - ($c1_side + sw_cap_mim_dw*1e6)**2)}" \
        "csweep_a0 a0 vssa {c1_extra}" "csweep_a1 a1 vssa {c1_extra}" "csweep_a2 a2 vssa {c1_extra}" .ends]
    if {![regsub -line {^\.ends\s*$} $core [join $extra \n] core]} {
        error "spice/taphase_core.spice: no .ends"
    }
    set out [open $work/taphase_core.spice w]
    puts -nonewline $out $core
    close $out
    puts "critical: scratch core $work/taphase_core.spice, aux tails on vssa"

    set config sweeps/sweeps.toml
    set figures [signoff_sim $config critical]

    # Take C1 and C2 with the extracted wiring of the drawn stage and the core's estimated loads
    set extracted [slurp $work/sim/netlists/taphase_stage.spice]
    set wire_a [expr {[wiring $extracted a] + [wiring $core a0]}]
    set wire_b [expr {[wiring $extracted b] + [wiring $core b0]}]
    set search {}
    set summary {}
    set csv {}
    set worst {}
    foreach {corner cap} [corners signoff/taphase.limits.toml] {
        set law [mim_law $cap]
        set c2 [expr {[mim $law $c2_side] + $wire_b}]
        set ratio_at [list apply {{law c2 wire_a side} {expr {$c2 / ([mim $law $side] + $wire_a)}}} $law $c2 $wire_a]
        for {set step 0} {[dict exists $figures $corner critical.critical_side_$step]} {incr step} {
            set side [dict get $figures $corner critical.critical_side_$step]
            set starts [dict get $figures $corner critical.critical_starts_$step]
            set row [list $corner $side [format %.3f [{*}$ratio_at $side]] \
                [figure $figures $corner critical.critical_early_mv_$step %.1f] \
                [figure $figures $corner critical.critical_late_mv_$step %.1f] \
                [expr {$starts ? "starts" : "no start"}]]
            lappend search $row
            lappend csv $row
        }
        set design [{*}$ratio_at $c1_side]
        if {![dict exists $figures $corner critical.critical_low_um]} {
            lappend summary [list $corner none none [format %.3f $design] none]
            continue
        }
        set low [dict get $figures $corner critical.critical_low_um]
        set high [dict get $figures $corner critical.critical_high_um]
        set side [expr {0.5 * ($low + $high)}]
        set ratio [{*}$ratio_at $side]
        if {$low == $c1_side || $high == 18.2} {
            set text "not bracketed"
        } else {
            set text [format "%.3f (%.3f to %.3f)" $ratio [{*}$ratio_at $high] [{*}$ratio_at $low]]
            if {$worst eq "" || $ratio > [lindex $worst 1]} {
                set worst [list $corner $ratio $design]
            }
        }
        lappend summary [list $corner [format %.2f $side] $text [format %.3f $design] \
            [format %.3f [expr {$design / $ratio}]]]
    }
    if {$worst ne ""} {
        lassign $worst corner ratio design
        set verdict [format "The worst critical ratio is %.3f at %s, where the design's C2/C1 is %.3f, %.2f times\
            the critical ratio. The specification's plan asks 1.1 to 1.2 times the worst critical ratio over the\
            corners and the mismatch samples, and this record covers the corners alone." \
            $ratio $corner $design [expr {$design / $ratio}]]
    } else {
        set verdict "No corner bracketed its critical side."
    }
    puts "critical: $verdict"

    write_record "taphase critical C2/C1" [list \
        "The critical C2/C1 ratio is the smallest ratio at which the ring still starts from its kick and grows\
        with the amplitude loops held off. The whole macro runs on the bench fixture at code 64 through\
        `signoff sim` of the critical bench, so the three ring stages are the drawn stage as extracted and\
        the other cells are the schematics that sign-off uses. The core is a scratch copy\
        (`$work/taphase_core.spice`) in which the three aux transconductors take their tail bias from\
        vssa, so their tails carry no current, and each a node carries a capacitor that raises its C1 from\
        the drawn $c1_side um to the searched side by the kit's MIM law at the corner." \
        "The search halves the bracket of sides from $c1_side to 18.2 um five times at each corner. Each\
        run lasts 1.4 us with enable at 100 ns. The ring is taken to start when the peak-to-peak of\
        v(a0) - v(b0) from 1.2 to 1.4 us is at least 0.8 times that from 0.4 to 0.6 us and at least 5 mV.\
        A ring that decays more slowly than about 0.28 per us therefore counts as started, so the\
        critical ratio can read slightly low. The critical side is the middle of the last bracket." \
        [format "C2/C1 is the ratio of the node capacitances: each MIM by the kit's law at the corner's\
        capacitance, plus the wiring that the extraction puts on a (%.1f fF) and b (%.1f fF) with the\
        core's estimated aux loads. The extra wiring that a larger C1 plate would bring is not added.\
        C2 is $c2_side um square." [expr {$wire_a * 1e15}] [expr {$wire_b * 1e15}]]] \
        [list \
            Results [list [table {Corner {Critical C1 side (um)} {Critical C2/C1 (bracket)} {Design C2/C1} {Design over critical}} $summary] $verdict] \
            Search [list [table {Corner {C1 side (um)} C2/C1 {Early a0 - b0 (mVpp)} {Late a0 - b0 (mVpp)} Verdict} $search]]] \
        {corner c1_side_um c2_over_c1 early_mvpp late_mvpp verdict} $csv
}

# --- codes ------------------------------------------------------------------------------------

proc sweep_codes {} {
    global work
    set figures [signoff_sim signoff/taphase.toml {osc range}]
    set names {0 range.f_osc_mhz_code0 range.sensor_peak_ua_code0 range.thd_dbc_code0
               64 osc.f_osc_mhz osc.sensor_peak_ua osc.thd_dbc
               127 range.f_osc_mhz_code127 range.sensor_peak_ua_code127 range.thd_dbc_code127}
    set rows {}
    foreach {corner cap} [corners signoff/taphase.limits.toml] {
        foreach {code frequency peak thd} $names {
            lappend rows [list $corner $code [figure $figures $corner $frequency %.3f] \
                [figure $figures $corner $peak %.2f] [figure $figures $corner $thd %.1f]]
        }
    }
    write_record "taphase at codes 0, 64 and 127" [list \
        "The ring frequency, the mean sensor peak and the worst THD of the three sensor currents are taken\
        at codes 0, 64 and 127 at the five corners, with the amplitude loops in. They come from `signoff sim`\
        of the osc bench (code 64, 4 us) and the range bench (codes 0 and 127, 3 us each from a fresh start),\
        on the netlists that sign-off uses, and each is measured over the last ten cycles of its run." \
        "A figure shown as none was not printed, because its ring did not oscillate or its run failed\
        (see `$work/sim.log`)."] \
        [list \
            Figures [list [table {Corner Code {f (MHz)} {Sensor peak (uA)} {THD (dBc)}} $rows]] \
            "Rows as signoff judged them" [list [string trim [slurp $work/sim/spec/table.md]]]] \
        {corner code f_mhz sensor_peak_ua thd_dbc} $rows
}

# --- spread -----------------------------------------------------------------------------------

proc sweep_spread {} {
    set figures [signoff_sim sweeps/sweeps.toml spread]
    set codes {0 32 64 96 127}
    set rows {}
    set csv {}
    set derived {}
    foreach {corner cap} [corners signoff/taphase.limits.toml] {
        set row [list $corner]
        set points {}
        foreach code $codes {
            set f [figure $figures $corner spread.spread_f_mhz_$code %.3f]
            set drift [figure $figures $corner spread.spread_drift_pct_$code %.2f]
            lappend row $f
            lappend csv [list $corner $code $f $drift]
            if {$f ne "none"} {
                lappend points $code $f
            }
        }
        lappend rows $row

        # Find the code for 20 MHz, on ln f against ln(74 + code), and the step there
        set found "outside the codes"
        foreach {code0 f0} [lrange $points 0 end-2] {code1 f1} [lrange $points 2 end] {
            if {($f0 - 20.0) * ($f1 - 20.0) <= 0 && $f0 != $f1} {
                set slope [expr {log($f1 / $f0) / log((74.0 + $code1) / (74.0 + $code0))}]
                set code [expr {(74.0 + $code0) * (20.0 / $f0) ** (1.0 / $slope) - 74.0}]
                set found [format "%.1f, step %.2f %%" $code [expr {100.0 * $slope / (74.0 + $code)}]]
                break
            }
        }
        lappend derived [list $corner $found]
    }
    set low [lsearch -all -inline -not [lmap row $rows {lindex $row 1}] none]
    set high [lsearch -all -inline -not [lmap row $rows {lindex $row end}] none]
    set middle [lsearch -all -inline -not [lmap row $rows {lindex $row 3}] none]
    if {[llength $low] * [llength $middle] * [llength $high] == 0} {
        error "no frequency at code 0, 64 or 127 at any corner (see build/sweep/spread/sim.log)"
    }
    set spread "The frequency at code 64 spans [tcl::mathfunc::min {*}$middle] to [tcl::mathfunc::max {*}$middle] MHz\
        over the corners. Code 0 gives at most [tcl::mathfunc::max {*}$low] MHz and code 127 at least\
        [tcl::mathfunc::min {*}$high] MHz, against the 17 and 23 MHz that the code range must reach."
    puts "spread: $spread"

    write_record "taphase frequency spread over the code" [list \
        "The ring frequency is taken at five codes at the five corners with the amplitude loops in, from\
        `signoff sim` of the spread bench on the netlists that sign-off uses. The bench enables the whole\
        macro at 100 ns on the bench fixture, holds code 0 to 2.5 us, and then steps through codes 32, 64,\
        96 and 127, 1 us each, in one transient. Each frequency is timed over four cycles of the stage 0\
        sensor current, from 1.8 us after enable at code 0 and from 0.4 us after each later step. The\
        nbias current is iref (74 + code) / 112, with iref 10 uA at 27 C and proportional to absolute\
        temperature." \
        "The drift is the rise in frequency from the first two of the four cycles to the last two. A drift\
        well under the step between adjacent codes shows that the loops and servos had settled."] \
        [list \
            "Frequency (MHz) against code" [list [table [list Corner {*}[lmap code $codes {string cat "code " $code}]] $rows] $spread] \
            "Code for 20 MHz" [list "The code is interpolated on ln f against ln(74 + code) between the\
                neighbouring codes, and the step is the frequency change of one code there." \
                [table {Corner {Code for 20 MHz, step}} $derived]] \
            Drift [list [table {Corner Code {f (MHz)} {Drift (%)}} $csv]]] \
        {corner code f_mhz drift_pct} $csv
}

# --- crossings --------------------------------------------------------------------------------

proc sweep_crossings {} {
    global work option
    set crossing [dict keys [corners sweeps/crossings.toml]]
    set figures [signoff_sim sweeps/crossings.toml $option(-benches) --corner [join $crossing ,]]
    set rows {}
    dict for {corner values} $figures {
        dict for {name value} $values {
            lappend rows [list $corner $name $value]
        }
    }
    write_record "taphase at the crossing corners" [list \
        "The shortest bench of each block runs once at the corners that cross the specification's ranges:\
        the slow process at the high supply and 85 C, the fast process at the low supply and -20 C, and\
        the resistors and MIM capacitors at the opposite extreme of the transistors. The corners are those\
        of `sweeps/crossings.toml`, and the runs are `signoff sim` on the netlists that sign-off uses, with\
        no mismatch samples. The rows that name their own corners are not applied here."] \
        [list \
            "Rows as signoff judged them" [list "Each row gives its worst value over the crossing corners." \
                [string trim [slurp $work/sim/spec/table.md]]] \
            Figures [list [table {Corner Figure Value} $rows]]] \
        {corner figure value} $rows
}

# --- powerup ----------------------------------------------------------------------------------

proc sweep_powerup {} {
    global option
    set delays [lsort -real $option(-delays)]
    set figures [signoff_sim sweeps/sweeps.toml powerup --at en_delay_us=[join $delays ,]]
    set settled [signoff_sim signoff/taphase.toml osc -folder sim_osc]

    # Sort each power-up figure by corner and delay
    set runs [dict create]
    dict for {corner values} $figures {
        dict for {key value} $values {
            if {[regexp {^powerup\.(\w+) en_delay_us=(\S+)$} $key -> name delay]} {
                dict set runs $corner [expr {double($delay)}] $name $value
            }
        }
    }

    # Tabulate each corner's delays, then the osc bench from a settled supply
    set rows {}
    set startups [dict create]
    foreach {corner cap} [corners signoff/taphase.limits.toml] {
        foreach delay $delays {
            set values {}
            if {[dict exists $runs $corner [expr {double($delay)}]]} {
                set values [dict get $runs $corner [expr {double($delay)}]]
            }
            set row [list $corner $delay]
            foreach {name format} {startup_us %.3f sensor_peak_ua %.2f thd_dbc %.1f phase_err_deg %.3f
                                   vmid_change_mv %.1f vpin_change_mv %.1f} {
                lappend row [expr {[dict exists $values $name] ? [format $format [dict get $values $name]] : "none"}]
            }
            lappend rows $row
            dict set startups $delay $corner [lindex $row 2]
        }
        lappend rows [list $corner settled [figure $settled $corner osc.startup_us %.3f] \
            [figure $settled $corner osc.sensor_peak_ua %.2f] [figure $settled $corner osc.thd_dbc %.1f] \
            [figure $settled $corner osc.phase_err_deg %.3f] - -]
    }

    # Judge each delay against 2 us; a start-up not measured counts as missed
    set summary {}
    set least none
    set meeting 1
    foreach delay [lsort -real -decreasing $delays] {
        set missed {}
        set worst 0.0
        dict for {corner startup} [dict get $startups $delay] {
            if {$startup eq "none" || $startup > 2.0} {
                lappend missed $corner
            } else {
                set worst [expr {max($worst, $startup)}]
            }
        }
        set summary [linsert $summary 0 [list $delay [expr {$missed eq "" ? "none" : [join $missed ", "]}] \
            [expr {$missed eq "" ? [format %.3f $worst] : "-"}]]]
        if {$meeting && $missed eq ""} {
            set least $delay
        } else {
            set meeting 0
        }
    }
    if {$least eq "none"} {
        set verdict "Start-up misses 2 us at some corner at every delay of this run."
    } else {
        set verdict "Start-up meets 2 us at every corner with en $least us after the ramp, and at every\
            longer delay of this run."
    }
    puts "powerup: $verdict"

    write_record "taphase start-up after power-up" [list \
        "The whole macro runs on the bench fixture at code 64 through `signoff sim` of the powerup bench, on\
        the netlists that sign-off uses. vdda, the receiver's 0.9 V virtual grounds, the code inputs and the\
        PTAT reference rise together from 0 V to their final values in 1 us, with en low. en rises\
        en_delay_us after the ramp ends, and the run goes on 3 us past en. The start-up time is measured as\
        in the osc bench, from en's 50% point until every cycle of each sensor current stays at 90% of its\
        final peak, the peak over the last ten cycles." \
        "A figure shown as none was not printed: the measurement found fewer than twelve whole cycles in the\
        second half of the record, because the ring had stopped or had not settled there, or the run failed\
        (see `build/sweep/powerup/sim.log` and `sim_osc.log`). The vmid and vpin changes are the mean over\
        the last microsecond less the value at the en edge, so they hold the settling still left at en and\
        the shift that the running ring causes. The rows marked settled are the osc bench of the same run,\
        which starts from its DC operating point with en at 100 ns and runs 4 us."] \
        [list \
            "Start-up against the delay" [list [table {{en delay (us)} {Corners missing 2 us} {Worst start-up (us)}} \
                $summary] $verdict] \
            Figures [list [table {Corner {en delay (us)} {Start-up (us)} {Sensor peak (uA)} {THD (dBc)}\
                {Phase error (deg)} {vmid change (mV)} {vpin change (mV)}} $rows]]] \
        {corner en_delay_us startup_us sensor_peak_ua thd_dbc phase_err_deg vmid_change_mv vpin_change_mv} $rows
}

if {[catch {sweep_$sweep} message]} {
    puts stderr "$sweep: $message"
    exit 1
}
puts "$sweep: [expr {([clock seconds] - $started) / 60}] minutes"
