#!/usr/bin/env tclsh
# taphase model fit

package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] meas taphase_meas.tcl]

namespace eval fit {
    variable codes {0 32 64 96 127}
    variable sweep_codes {0 64 127}
    variable sweep_levels {-0.06 -0.05 -0.04 -0.025 -0.015 -0.005 0 0.005 0.015 0.025 0.04 0.05 0.06}
    variable reference_code 64
    variable steering_offsets {-0.12 -0.08 -0.05 -0.02 0 0.02 0.05 0.08 0.12}
    variable aux_codes {0 64 127}
    variable aux_offset 0.02
    variable feed_offset 0.03
    variable detector_amplitudes {0.03 0.06}
    variable ring_frequency 20e6
    variable low_frequency 100e3
    variable main_point 0.04
    variable load_point 0.05
    variable servo_step 0.005
    variable servo_offset 0.05
    variable model_name taphase_fit
}

# pi
proc fit::pi {} {
    return [expr {acos(-1.0)}]
}

# Read .temp and .param vdd from the corner header
proc fit::corner {header} {
    set channel [open $header r]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase {^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$} $text -> vdd]} {
        error "$header: no .param vdd line"
    }
    if {![regexp -line -nocase {^\s*\.temp\s+([-+0-9.eE]+)\s*$} $text -> temp]} {
        error "$header: no .temp line"
    }
    return [dict create vdd $vdd temp $temp]
}

# Reference current of the benches, 10 uA at 27 C, PTAT
proc fit::iref {temp} {
    return [expr {10e-6 * ($temp + 273.15) / 300.15}]
}

# Bit levels of a code
proc fit::code_levels {code vdd} {
    set levels {}
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        lappend levels [expr {(($code >> $bit) & 1) ? $vdd : 0}]
    }
    return $levels
}

# ngspice lines that set the code sources
proc fit::alter_code {code vdd} {
    set lines {}
    foreach level [code_levels $code $vdd] bit {6 5 4 3 2 1 0} {
        lappend lines "alter vcode$bit dc = $level"
    }
    return [join $lines \n]
}

# Supply, reference, DAC and mid-supply cell shared by the decks. With vmid given, vm is an ideal
# source at that level and the mid-supply cell's vmid port is tied to it, so no AC current of one
# fixture reaches another through vmid. The b legs of the cell go to the nodes named in legs; en is
# high, or rises at 100 ns with enable pulse.
proc fit::bias_fixture {code vdd {vmid {}} {legs {}} {enable high}} {
    set lines [list "vdd vdda 0 {vdd}"]
    if {$enable eq "pulse"} {
        lappend lines "ven en 0 pwl(0 0 99.5n 0 100.5n {vdd})" "benb enb 0 V = {vdd} - v(en)"
    } else {
        lappend lines "ven en 0 {vdd}" "venb enb 0 0"
    }
    lappend lines \
        "bref vdda iref_source I = 10u*(temper+273.15)/300.15" \
        "rref_out vdda iref_source 20meg" \
        "rref_series iref_source iref_pin 1k" \
        "viref iref_pin iref 0"
    foreach level [code_levels $code $vdd] bit {6 5 4 3 2 1 0} {
        lappend lines "vcode$bit code$bit 0 $level"
    }
    if {[llength $legs] == 0} {
        set legs {bleg0 bleg1 bleg2}
        lappend lines "rleg0 bleg0 vm 1g" "rleg1 bleg1 vm 1g" "rleg2 bleg2 vm 1g"
    }
    if {$vmid eq ""} {
        lappend lines \
            "xvmid vdda 0 vmid vpin vkick [join $legs] s0 s1 s2 s3 s4 s5 taphase_vmid" \
            "evm vm 0 vmid 0 1"
    } else {
        lappend lines \
            "vvm vm 0 $vmid" \
            "xvmid vdda 0 vm vpin vkick [join $legs] s0 s1 s2 s3 s4 s5 taphase_vmid"
    }
    lappend lines \
        "xdac vdda 0 iref code6 code5 code4 code3 code2 code1 code0 nbias bias_comp sbias taphase_dac" \
        "evpin vpin_copy 0 vpin 0 1" \
        "evret vret 0 vdda 0 0.5" \
        "xnprobe nprobe nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58" \
        "vnprobe nprobe 0 0.4" \
        "xsprobe sprobe sbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58" \
        "vsprobe sprobe 0 0.4"
    return [join $lines \n]
}

# One stage under test with its ring loads: the stage before it on a, an a-node servo's input
# and trim devices and the kick switches; the b leg comes from the mid-supply cell. Sources hold a,
# b (with inn) and o_next.
proc fit::stage_fixture {name} {
    set text {
va@ a@ vm dc 0 ac 0
vb@ b@ vm dc 0 ac 0
vn@ n@ vm dc 0 ac 0
xdut@ vdda 0 a@ b@ nbias sbias n@ sp@ sn@ vm b@ rep@ e1@ e2@ agc taphase_stage
xprev@ vdda 0 vm vm nbias sbias a@ psp@ psn@ vm vm prep@ pe1@ pe2@ agc taphase_stage
esp@ sp@ 0 vpin_copy 0 1
esn@ sn@ 0 vret 0 1
erep@ rep@ 0 vpin_copy 0 1
epsp@ psp@ 0 vpin_copy 0 1
epsn@ psn@ 0 vret 0 1
eprep@ prep@ 0 vpin_copy 0 1
xsense@ vdda 0 en enb sbias vm vm a@ held@ taphase_servo
eheld@ held@ 0 vm 0 1
xtrim@ vdda 0 en enb sbias vm vm vm a@ taphase_servo
xsw_an@ a@ enb vkick 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_ap@ a@ en vkick vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_bn@ b@ enb vm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_bp@ b@ en vm vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
}
    set text [string map [list @ _$name] $text]
    return [string trim $text]
}

# One stage with its sensor loads as in the core: the replica's resistor, capacitor, balance servo and
# comparator network, a detector on the sensor diodes with its control held, and the pin with its own
# mid-supply cell (legs), pin servo and wire load. The pin ends in the benches' electrode, or in a
# short to the electrode's 0.9 V with short.
proc fit::sensor_fixture {name drive {pin electrode}} {
    set text {
va@ a@ vm dc 0 DRIVE
vb@ b@ vm 0
vn@ n@ vm 0
xdut@ vdda 0 a@ b@ nbias sbias n@ p@ pn@ vm b@ r@ e1@ e2@ agc taphase_stage
xrrep@ r@ vpin_copy 0 sky130_fd_pr__res_high_po_0p35 L=108 mult=1
xcrep@ r@ vpin_copy sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xbalance@ vdda 0 en enb sbias vkick r@ vm e1@ e2@ taphase_balance
xcpass@ r@ pass@ sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xrpass@ pass@ vpin_copy 0 sky130_fd_pr__res_high_po_0p35 L=324 mult=1
xcomp@ vdda 0 pass@ vpin_copy bias_comp clk@ taphase_comp
xagc@ vdda 0 en enb sbias e1@ e2@ vkick det@ taphase_agc
vdet@ det@ vm 0
xvmid@ vdda 0 vm vpin@ vkick@ bl1@ bl2@ bl3@ p@ s1@ s2@ pn@ s4@ s5@ taphase_vmid
rbl1@ bl1@ vm 1g
rbl2@ bl2@ vm 1g
rbl3@ bl3@ vm 1g
xpin@ vdda 0 en enb sbias vm vkick p@ p@ taphase_pin_servo
cwp@ p@ 0 20f
cwn@ pn@ 0 20f
vret@ pn@ 0 0.9
}
    if {$pin eq "short"} {
        append text "cshort@ p@ g@ 1n\nvg@ g@ 0 0.9\n"
    } else {
        append text "relectrode@ p@ el@ 10k\ncelectrode@ el@ g@ 1p\nvg@ g@ 0 0.9\n"
    }
    return [string trim [string map [list @ _$name DRIVE $drive] $text]]
}

# ngspice lines that echo the real and imaginary parts of a current at the three AC points
proc fit::echo_complex {label vector} {
    set lines [list "let tmp = $vector"]
    foreach index {0 1 2} point {low ring double} {
        lappend lines \
            "let tmp_re = real(tmp\[$index\])" \
            "let tmp_im = imag(tmp\[$index\])" \
            "echo \"$label.$point = \$&tmp_re \$&tmp_im\""
    }
    return [join $lines \n]
}

# Header lines of every deck
proc fit::deck_head {title header netlist} {
    return [join [list $title ".include $header" ".include $netlist"] \n]
}

# Operating points of the DAC at code 0 and each single bit, the mid-supply cell and a kick switch
proc fit::bias_deck {header netlist vdd figures} {
    set lines [list [deck_head "taphase fit: bias DAC and references" $header $netlist]]
    lappend lines [bias_fixture 0 $vdd]
    lappend lines \
        "* kick switch pair on at vmid" \
        "xsw_n sw_a en vm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58" \
        "xsw_p sw_a enb vm vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58" \
        "vsw sw_a sw_b 0" "esw sw_b 0 vmid 0 1.01" \
        ".control" "op" \
        "echo \"vdda = \$&v(vdda)\"" \
        "echo \"vmid = \$&v(vmid)\"" \
        "echo \"vkick = \$&v(vkick)\"" \
        "echo \"iref = \$&i(viref)\"" \
        "let sw_g = -i(vsw)/(0.01*v(vmid))" \
        "echo \"switch_g = \$&sw_g\"" \
        "echo \"sbias_unit = \$&i(vsprobe)\"" \
        "echo \"nbias_unit.0 = \$&i(vnprobe)\""
    foreach bit {0 1 2 3 4 5 6} {
        lappend lines [alter_code [expr {1 << $bit}] $vdd] "op" "echo \"nbias_unit.bit$bit = \$&i(vnprobe)\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Admittances of the stage at each code, and of the aux against its control at the reference code
proc fit::stage_deck {header netlist vdd figures} {
    variable aux_codes
    variable aux_offset
    variable feed_offset
    variable codes
    variable steering_offsets
    variable reference_code
    variable ring_frequency
    variable low_frequency
    set lines [list [deck_head "taphase fit: stage admittances" $header $netlist]]
    lappend lines [bias_fixture 0 $vdd [get $figures vmid] {b_a b_b b_n}] "vagc agc 0 {vdd}"
    lappend lines "* a driven" [stage_fixture a]
    lappend lines "* b and inn driven" [stage_fixture b]
    lappend lines "* o_next driven" [stage_fixture n]
    lappend lines ".control" "alter @va_a\[acmag\] = 1" "alter @vb_b\[acmag\] = 1" "alter @vn_n\[acmag\] = 1"
    foreach code $codes {
        lappend lines [alter_code $code $vdd] \
            "ac lin 3 $low_frequency [expr {2.0 * $ring_frequency - $low_frequency}]"
        foreach {label vector} {aa i(va_a) ba i(vb_a) na i(vn_a) ab i(va_b) bb i(vb_b) nb i(vn_b)
                                an i(va_n) bn i(vb_n) nn i(vn_n) repa i(erep_a) repb i(erep_b)} {
            lappend lines [echo_complex "code$code.$label" $vector]
        }
    }

    # aux against its control
    lappend lines [alter_code $reference_code $vdd] "alter vagc dc = 0" \
        "ac lin 3 $low_frequency [expr {2.0 * $ring_frequency - $low_frequency}]" [echo_complex "aux_full.na" i(vn_a)]
    set index 0
    foreach offset $steering_offsets {
        set level [expr {[get $figures vmid] + $offset}]
        lappend lines "alter vagc dc = $level" \
            "ac lin 3 $low_frequency [expr {2.0 * $ring_frequency - $low_frequency}]" \
            "echo \"steer$index.vagc = $level\""
        foreach {label vector} {aa i(va_a) ba i(vb_a) na i(vn_a) ab i(va_b) bb i(vb_b) nb i(vn_b)} {
            lappend lines [echo_complex "steer$index.$label" $vector]
        }
        incr index
    }

    # At a few codes: the stage with the aux near its working share, then the aux tail's feedthrough
    # from vagc into a, b and o_next
    foreach code $aux_codes {
        lappend lines [alter_code $code $vdd] \
            "alter @va_a\[acmag\] = 1" "alter @vb_b\[acmag\] = 1" "alter @vn_n\[acmag\] = 1" "alter @vagc\[acmag\] = 0" \
            "alter vagc dc = [expr {[get $figures vmid] + $aux_offset}]" \
            "ac lin 3 $low_frequency [expr {2.0 * $ring_frequency - $low_frequency}]"
        foreach {label vector} {aa i(va_a) ba i(vb_a) na i(vn_a) ab i(va_b) bb i(vb_b) nb i(vn_b)} {
            lappend lines [echo_complex "aux$code.$label" $vector]
        }
        lappend lines "alter @va_a\[acmag\] = 0" "alter @vb_b\[acmag\] = 0" "alter @vn_n\[acmag\] = 0" \
            "alter vagc dc = [expr {[get $figures vmid] + $feed_offset}]" "alter @vagc\[acmag\] = 1" \
            "ac lin 3 $low_frequency [expr {2.0 * $ring_frequency - $low_frequency}]"
        foreach {label vector} {a i(va_a) b i(vb_a) n i(vn_a)} {
            lappend lines [echo_complex "feed$code.$label" $vector]
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Staircase sweeps of a against b at a few codes, aux off and full, with a detector on the sensor
# diodes; then the detector's PI filter from the admittance of its control node. Each level is held
# until the stage has settled and is sampled at its end: a DC sweep of the stage needs gmin stepping
# at every point.
proc fit::sweep_deck {header netlist vdd figures} {
    variable sweep_codes
    variable sweep_levels
    variable reference_code
    set hold 300e-9
    set edge 20e-9
    set points [list 0 [lindex $sweep_levels 0]]
    set samples {}
    set time 0.0
    foreach level $sweep_levels {
        lappend points [expr {$time + $edge}] $level
        set time [expr {$time + $edge + $hold}]
        lappend points $time $level
        lappend samples [expr {$time - 5e-9}]
    }
    set stop $time
    set lines [list [deck_head "taphase fit: large-signal sweeps" $header $netlist]]
    lappend lines [bias_fixture 0 $vdd [get $figures vmid]] "vagc agc 0 {vdd}" \
        "vsweep x 0 pwl([join $points])" \
        "ea a vm x 0 1" \
        "vb b vm 0" \
        "vn n vm 0" \
        "xdut vdda 0 a b nbias sbias n sp sn vm b rep e1 e2 agc taphase_stage" \
        "vsp sp vpin_copy 0" \
        "esn sn 0 vret 0 1" \
        "vrep rep vpin_copy 0" \
        "xagc vdda 0 en enb sbias e1 e2 vkick det taphase_agc" \
        "vdet det vm 0 ac 0" \
        ".control" \
        "save v(x) i(vb) i(vn) i(ea) i(vrep) i(vsp) i(vdet)"
    set runs {}
    foreach code $sweep_codes {
        lappend runs sweep$code $code $vdd {x v(x) fb i(vb) next i(vn) load i(ea) rep i(vrep) pin i(vsp) det i(vdet)}
        if {$code == $reference_code} {
            lappend runs aux$code $code 0 {next i(vn)}
        }
    }
    foreach {name code vagc vectors} $runs {
        lappend lines [alter_code $code $vdd] "alter vagc dc = $vagc" "tran 5n $stop 0 5n"
        foreach {label vector} $vectors {
            set values {}
            foreach sample $samples index [lsearch -all $samples *] {
                lappend lines "meas tran at$index find $vector at=$sample"
                lappend values "\$&at$index"
            }
            lappend lines "echo \"$name.$label = [join $values]\""
        }
    }

    # PI filter: aux off, ring at rest
    lappend lines [alter_code $reference_code $vdd] "alter vagc dc = $vdd" \
        "alter vsweep pwl = \[ 0 0 1 0 \]" \
        "alter @vdet\[acmag\] = 1"
    foreach frequency {1e3 1e6 100e6} {
        lappend lines "ac lin 1 $frequency $frequency" \
            "let tmp_re = real(i(vdet))" \
            "let tmp_im = imag(i(vdet))" \
            "echo \"filter.$frequency = \$&tmp_re \$&tmp_im\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Sensor at the ring frequency with its loads: the electrode's current, and the current into a short
proc fit::sensor_deck {header netlist vdd figures} {
    variable reference_code
    variable ring_frequency
    variable low_frequency
    set lines [list [deck_head "taphase fit: sensor with its loads" $header $netlist]]
    lappend lines [bias_fixture $reference_code $vdd [get $figures vmid]] "vagc agc 0 {vdd}" \
        [sensor_fixture electrode "ac 1"] [sensor_fixture short "ac 1" short] \
        ".control" "ac lin 3 $low_frequency [expr {2.0 * $ring_frequency - $low_frequency}]" \
        [echo_complex sensor.electrode i(vg_electrode)] \
        [echo_complex sensor.short i(vg_short)] \
        "let tmp = v(p_electrode)" \
        "let tmp_re = real(tmp\[1\])" \
        "let tmp_im = imag(tmp\[1\])" \
        "echo \"sensor.pin.ring = \$&tmp_re \$&tmp_im\"" \
        ".endc" ".end"
    return [join $lines \n]
}

# Detector at the ring frequency: a sine on a, the mean current into the held control node
proc fit::detector_deck {header netlist vdd figures} {
    variable reference_code
    variable ring_frequency
    variable detector_amplitudes
    set period [expr {1.0 / $ring_frequency}]
    set lines [list [deck_head "taphase fit: detector at the ring frequency" $header $netlist]]
    lappend lines [bias_fixture $reference_code $vdd [get $figures vmid]] "vagc agc 0 {vdd}"
    set index 0
    foreach amplitude $detector_amplitudes {
        lappend lines [sensor_fixture $index "sin(0 $amplitude $ring_frequency)"]
        incr index
    }
    set stop [expr {14 * $period}]
    lappend lines ".control" "save i(vdet_0) i(vdet_1)" "tran 0.25n $stop 0 0.25n" \
        "set wr_singlescale" "set wr_vecnames" "wrdata detector.dat i(vdet_0) i(vdet_1)" \
        ".endc" ".end"
    return [join $lines \n]
}

# Mean, fundamental and second harmonic of each detector current over the last ten drive cycles,
# as {amplitude phase_deg} of amplitude cos(n w (t - t0) + phase) with the drive x sin(w (t - t0))
proc fit::detector_figures {path} {
    variable ring_frequency
    variable detector_amplitudes
    set data [meas::read_wrdata $path]
    set times [meas::scale $data]
    set t1 [lindex $times end]
    set t0 [expr {$t1 - 10.0 / $ring_frequency}]
    set figures [dict create]
    foreach amplitude $detector_amplitudes index [lsearch -all $detector_amplitudes *] {
        set values [meas::column $data i(vdet_$index)]
        set mean [dict get [meas::window_stats $times $values $t0 $t1] mean]
        lassign [meas::spectrum $times $values $t0 $t1 10 2] first second
        dict set figures detector$index [list $amplitude $mean]
        dict set figures detector$index.first $first
        dict set figures detector$index.second $second
    }
    return $figures
}

# Servo integrators: a small step gives the rate, a large one the trim limit
proc fit::servo_deck {header netlist vdd figures} {
    variable reference_code
    variable servo_step
    variable servo_offset
    set lines [list [deck_head "taphase fit: DC servos" $header $netlist]]
    lappend lines [bias_fixture $reference_code $vdd [get $figures vmid] {} pulse]
    foreach {name offset} [list small $servo_step large $servo_offset] {
        lappend lines \
            "va_$name a_$name vm $offset" \
            "xservo_$name vdda 0 en enb sbias vm vm a_$name trim_$name taphase_servo" \
            "vtrim_$name trim_$name vm 0" \
            "vp_$name p_$name vm $offset" \
            "xpin_$name vdda 0 en enb sbias vm vkick p_$name ptrim_$name taphase_pin_servo" \
            "vptrim_$name ptrim_$name vm 0"
    }
    lappend lines ".control" "save i(vtrim_small) i(vtrim_large) i(vptrim_small) i(vptrim_large)" \
        "tran 10n 12u" \
        "meas tran a_small_1 find i(vtrim_small) at=0.6u" \
        "meas tran a_small_2 find i(vtrim_small) at=1.1u" \
        "meas tran a_large find i(vtrim_large) at=12u" \
        "meas tran pin_small_1 find i(vptrim_small) at=0.6u" \
        "meas tran pin_small_2 find i(vptrim_small) at=1.1u" \
        "meas tran pin_large find i(vptrim_large) at=12u" \
        "echo \"servo.a_small = \$&a_small_1 \$&a_small_2\"" \
        "echo \"servo.a_large = \$&a_large\"" \
        "echo \"servo.pin_small = \$&pin_small_1 \$&pin_small_2\"" \
        "echo \"servo.pin_large = \$&pin_large\"" \
        ".endc" ".end"
    return [join $lines \n]
}

# Comparator transfer about its threshold
proc fit::comp_deck {header netlist vdd figures} {
    variable reference_code
    set lines [list [deck_head "taphase fit: comparator" $header $netlist]]
    lappend lines [bias_fixture $reference_code $vdd [get $figures vmid]] \
        "vin x 0 0" \
        "ein inp 0 vpin x 1" \
        "xcomp vdda 0 inp vpin_copy bias_comp out taphase_comp" \
        "cload out 0 5f" \
        ".control" \
        "dc vin -0.005 0.005 0.00005" \
        "let slope = deriv(v(out))" \
        "let peak = vecmax(abs(slope))" \
        "echo \"comp.gain = \$&peak\"" \
        ".endc" ".end"
    return [join $lines \n]
}

# Run one deck in the work folder and return its echoed figures
proc fit::run_deck {work name text} {
    set deck [file join $work $name.sp]
    set log [file join $work $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    puts -nonewline "fit: running $name.sp"
    flush stdout
    set start [clock milliseconds]
    set status [catch {exec -ignorestderr sh -c "cd '$work' && ngspice -b '$name.sp' > '$name.log' 2>&1"} message]
    puts [format ", %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {$status} {
        error "$name.sp: ngspice failed ($message), see $log"
    }
    foreach line [split $output \n] {
        if {[regexp {^\s*Error|[Tt]imestep too small|singular matrix|failed!|not available} $line]} {
            error "$name.sp: \"[string trim $line]\", see $log"
        }
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_.]*) = (.*)$} [string trim $line {" }] -> key value]} {
            set numbers [regexp -all -inline {\S+} $value]
            if {[llength $numbers] == 0} {
                error "$name.sp: $key has no value"
            }
            foreach number $numbers {
                if {![string is double -strict $number] || [regexp {[^-+.0-9eE]} $number]} {
                    error "$name.sp: $key has a garbled value \"$value\""
                }
            }
            dict set figures $key $numbers
        }
    }
    return $figures
}

# Look up a figure; a missing one is an error
proc fit::get {figures key} {
    if {![dict exists $figures $key]} {
        error "no figure $key in the fit decks' output"
    }
    return [dict get $figures $key]
}

# Complex figure at the low or ring frequency as {re im}
proc fit::admittance {figures key point} {
    set value [get $figures $key.$point]
    if {[llength $value] != 2} {
        error "$key.$point: expected a real and an imaginary part, got \"$value\""
    }
    return $value
}

# Complex arithmetic on {re im} pairs
proc fit::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc fit::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc fit::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc fit::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc fit::cabs {z} {
    return [expr {hypot([lindex $z 0], [lindex $z 1])}]
}

# Phase of a complex number in radians
proc fit::phase {z} {
    lassign $z re im
    return [expr {atan2($im, $re)}]
}

# One pole: 1/(1 + j w tau)
proc fit::pole {omega tau} {
    return [cdiv {1.0 0.0} [list 1.0 [expr {$omega * $tau}]]]
}

# Least-squares line y = a + b x
proc fit::line {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "a line needs two or more points"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set d [expr {$n * $sxx - $sx * $sx}]
    if {$d == 0} {
        error "a line needs two distinct abscissae"
    }
    set b [expr {($n * $sxy - $sx * $sy) / $d}]
    set a [expr {($sy - $b * $sx) / $n}]
    return [list $a $b]
}

# Power law y = y_ref (x/x_ref)^e through positive points, with its worst relative error
proc fit::power_law {xs ys x_ref} {
    set lx {}
    set ly {}
    foreach x $xs y $ys {
        if {$x <= 0 || $y <= 0} {
            error "a power law needs positive values, got $x and $y"
        }
        lappend lx [expr {log($x / $x_ref)}]
        lappend ly [expr {log($y)}]
    }
    lassign [line $lx $ly] a e
    set worst 0.0
    foreach x $lx y $ly {
        set error [expr {abs(exp($y - $a - $e * $x) - 1.0)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return [list [expr {exp($a)}] $e $worst]
}

# Knee V of i = 2 V g tanh(x/(2 V)) from the ratio r = i/(g x) at one x, 0 < r < 1
proc fit::tanh_knee {x ratio} {
    if {!($ratio > 0.0 && $ratio < 1.0)} {
        error "compression ratio $ratio is not between 0 and 1"
    }
    # bisect tanh(u)/u = ratio
    set low 1e-6
    set high 50.0
    for {set step 0} {$step < 100} {incr step} {
        set u [expr {0.5 * ($low + $high)}]
        if {tanh($u) / $u > $ratio} {
            set low $u
        } else {
            set high $u
        }
    }
    return [expr {abs($x) / (2.0 * $u)}]
}

# Value of a swept figure at a sweep point
proc fit::at {xs ys x} {
    foreach point $xs value $ys {
        if {abs($point - $x) < 1e-6} {
            return $value
        }
    }
    error "no sweep point at $x"
}

# Odd part of a swept figure at +-x
proc fit::odd {xs ys x} {
    return [expr {0.5 * ([at $xs $ys $x] - [at $xs $ys [expr {-$x}]])}]
}

# Slope through the origin from the points at +-step
proc fit::slope {xs ys step} {
    return [expr {[odd $xs $ys $step] / $step}]
}

# I(nbias) at a code by the fitted DAC
proc fit::inbias {parameters code iref} {
    set units [dict get $parameters dac_base]
    foreach bit {0 1 2 3 4 5 6} {
        if {($code >> $bit) & 1} {
            set units [expr {$units + [dict get $parameters dac_w$bit]}]
        }
    }
    return [expr {$iref * $units / [dict get $parameters dac_divisor]}]
}

# A law of the card at a tail current
proc fit::law {parameters name inbias} {
    return [expr {[dict get $parameters ${name}_ref] \
        * pow($inbias / [dict get $parameters inbias_ref], [dict get $parameters ${name}_exp])}]
}

# Stage elements at one code from the three fixtures, at the ring frequency. Coupling capacitances
# come from the admittances of the undriven nodes; each transconductance is then one pole whose gain
# and lag give the measured admittance at the ring frequency.
proc fit::stage_elements {figures prefix omega} {
    set cab [expr {[lindex [admittance $figures $prefix.ab ring] 1] / $omega}]
    set can [expr {[lindex [admittance $figures $prefix.an ring] 1] / $omega}]
    set cbn [expr {[lindex [admittance $figures $prefix.bn ring] 1] / $omega}]

    # o_fb from a, and o_next from a and from b, without their couplings
    set gf [csub [admittance $figures $prefix.ba ring] [list 0.0 [expr {$omega * $cab}]]]
    set from_a [csub [list 0.0 [expr {$omega * $can}]] [admittance $figures $prefix.na ring]]
    set from_b [csub [admittance $figures $prefix.nb ring] [list 0.0 [expr {$omega * $cbn}]]]
    set gn [list [expr {0.5 * ([lindex $from_a 0] + [lindex $from_b 0])}] \
        [expr {0.5 * ([lindex $from_a 1] + [lindex $from_b 1])}]]
    set lag_fb [expr {-[phase $gf]}]
    set lag_next [expr {-[phase $gn]}]

    # a node: gl, the driving o_next's conductance and the capacitance to ground
    set gon [expr {-[lindex [admittance $figures $prefix.nn ring] 0]}]
    lassign [admittance $figures $prefix.aa ring] re_aa im_aa
    set ga [expr {-$re_aa - $gon}]
    set ca [expr {-$im_aa / $omega - $cab - 2.0 * $can - $cbn}]

    # b node with o_fb's own response taken out
    lassign [admittance $figures $prefix.bb ring] re_bb im_bb
    set gb [expr {-$re_bb - [lindex $gf 0]}]
    set cb [expr {(-$im_bb - [lindex $gf 1]) / $omega - $cab - $cbn}]

    return [dict create cab $cab can $can cbn $cbn ga $ga gon $gon ca $ca gb $gb cb $cb \
        gm [expr {[cabs $gf] / cos($lag_fb)}] gn [expr {[cabs $gn] / cos($lag_next)}] \
        lag_fb $lag_fb lag_next $lag_next]
}

# Measured stage transfer a(k+1)/a(k) in the ring, from the admittances at the ring frequency
proc fit::measured_transfer {figures prefix} {
    set ratio [cdiv [admittance $figures $prefix.ba ring] \
        [csub {0.0 0.0} [admittance $figures $prefix.bb ring]]]
    set current [cadd [admittance $figures $prefix.na ring] [cmul [admittance $figures $prefix.nb ring] $ratio]]
    set load [csub [csub {0.0 0.0} [admittance $figures $prefix.aa ring]] \
        [cmul [admittance $figures $prefix.ab ring] $ratio]]
    return [cdiv $current $load]
}

# The model's b/a and a-node load at one tail current, aux off
proc fit::model_stage {parameters inbias omega} {
    set gm [law $parameters gm $inbias]
    set gf [cmul [list $gm 0.0] [pole $omega [law $parameters tau_fb $inbias]]]
    set cab [dict get $parameters c_ab]
    set cbn [dict get $parameters c_bn]
    set can [dict get $parameters c_an]
    set ratio [cdiv [cadd $gf [list 0.0 [expr {$omega * $cab}]]] \
        [cadd $gf [list [law $parameters gb $inbias] [expr {$omega * ([law $parameters cb $inbias] + $cab + $cbn)}]]]]
    set load [list [expr {[law $parameters k $inbias] * $gm + [law $parameters gon $inbias]}] \
        [expr {$omega * ([law $parameters ca $inbias] + $cab + 2.0 * $can + $cbn)}]]
    set load [csub $load [cmul [list 0.0 [expr {$omega * $cab}]] $ratio]]
    return [list $ratio $load $gm]
}

# Mean, fundamental and second harmonic of the halves of the model's rectified sensor current for a
# sine of amplitude x on a - b, as complex amplitudes of cos(n w t) with the drive x sin(w t)
proc fit::halves {parameters iref x omega} {
    set sensor [pole $omega [dict get $parameters tau_sensor]]
    set gain [cabs $sensor]
    set lag [expr {-[phase $sensor]}]
    set isat [expr {[dict get $parameters sensor_ratio] * $iref}]
    set knee [expr {2.0 * [dict get $parameters vk_sensor]}]
    set round [dict get $parameters det_round]
    set steps 720
    foreach name {pos neg} {
        foreach n {0 1 2} {
            set sum($name,$n) {0.0 0.0}
        }
    }
    for {set step 0} {$step < $steps} {incr step} {
        set theta [expr {2.0 * [pi] * $step / $steps}]
        set current [expr {$isat * tanh($gain * $x * sin($theta - $lag) / $knee)}]
        set magnitude [expr {sqrt($current * $current + $round * $round)}]
        set half(pos) [expr {0.5 * ($magnitude + $current)}]
        set half(neg) [expr {0.5 * ($magnitude - $current)}]
        foreach name {pos neg} {
            foreach n {0 1 2} {
                set sum($name,$n) [cadd $sum($name,$n) \
                    [list [expr {$half($name) * cos($n * $theta)}] [expr {-$half($name) * sin($n * $theta)}]]]
            }
        }
    }
    set result [dict create]
    foreach name {pos neg} {
        dict set result $name,0 [expr {[lindex $sum($name,0) 0] / $steps}]
        foreach n {1 2} {
            dict set result $name,$n [list [expr {2.0 * [lindex $sum($name,$n) 0] / $steps}] \
                [expr {2.0 * [lindex $sum($name,$n) 1] / $steps}]]
        }
    }
    return $result
}

# Solve a small linear system by Gaussian elimination with partial pivoting
proc fit::solve {matrix vector} {
    set n [llength $vector]
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "singular system"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / double([lindex $matrix $column $column])}]
            for {set k $column} {$k < $n} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set value [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set value [expr {$value - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$value / [lindex $matrix $row $row]}]
    }
    return $result
}

# Detector at the ring frequency. For each pair of half poles on a grid, the reference and the two
# half gains are the least-squares answer to the mean (weighted five times, since it sets the
# amplitude), the fundamental and the second harmonic of the control current at both amplitudes.
proc fit::detector_fit {parameters figures iref omega} {
    variable detector_amplitudes
    set weight_mean 5.0
    set data {}
    foreach amplitude $detector_amplitudes index [lsearch -all $detector_amplitudes *] {
        lassign [get $figures detector$index] x mean
        set harmonics [dict create 0 $mean]
        foreach n {1 2} name {first second} {
            lassign [get $figures detector$index.$name] magnitude degrees
            set angle [expr {$degrees * [pi] / 180.0}]
            dict set harmonics $n [list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
        }
        lappend data [halves $parameters $iref $x $omega] $harmonics
    }
    set best {}
    for {set i 0} {$i <= 60} {incr i} {
        set tau_pos [expr {$i * 0.25e-9}]
        for {set j 0} {$j <= 60} {incr j} {
            set tau_neg [expr {$j * 0.25e-9}]

            # rows of [iref, -pos, -neg] against the measured value
            set rows {}
            set values {}
            foreach {model measured} $data {
                lappend rows [list [expr {$weight_mean * $iref}] [expr {-$weight_mean * [dict get $model pos,0]}] \
                    [expr {-$weight_mean * [dict get $model neg,0]}]]
                lappend values [expr {$weight_mean * [dict get $measured 0]}]
                foreach n {1 2} {
                    set pos [cmul [dict get $model pos,$n] [pole [expr {$n * $omega}] $tau_pos]]
                    set neg [cmul [dict get $model neg,$n] [pole [expr {$n * $omega}] $tau_neg]]
                    foreach part {0 1} {
                        lappend rows [list 0.0 [expr {-[lindex $pos $part]}] [expr {-[lindex $neg $part]}]]
                        lappend values [lindex [dict get $measured $n] $part]
                    }
                }
            }
            set normal {}
            set right {}
            for {set a 0} {$a < 3} {incr a} {
                set line {}
                for {set b 0} {$b < 3} {incr b} {
                    set sum 0.0
                    foreach row $rows {
                        set sum [expr {$sum + [lindex $row $a] * [lindex $row $b]}]
                    }
                    lappend line $sum
                }
                lappend normal $line
                set sum 0.0
                foreach row $rows value $values {
                    set sum [expr {$sum + [lindex $row $a] * $value}]
                }
                lappend right $sum
            }
            lassign [solve $normal $right] reference positive negative
            if {$positive < 0 || $negative < 0} {
                continue
            }
            set residual 0.0
            foreach row $rows value $values {
                set fitted [expr {[lindex $row 0] * $reference + [lindex $row 1] * $positive + [lindex $row 2] * $negative}]
                set residual [expr {$residual + ($fitted - $value) ** 2}]
            }
            if {$best eq "" || $residual < [lindex $best 0]} {
                set best [list $residual $reference $positive $negative $tau_pos $tau_neg]
            }
        }
    }
    if {$best eq ""} {
        error "no detector fit with positive half gains"
    }
    lassign $best - reference positive negative tau_pos tau_neg
    return [dict create det_ref $reference det_pos $positive det_neg $negative tau_pos $tau_pos tau_neg $tau_neg]
}

# vagc's feedthrough into one node, as w jw th/((1 + jw th)(1 + jw tl)) times the tail current's
# slope: exact at the ring frequency, with the pole chosen on a grid to fit the AC point near twice it
proc fit::feed_fit {ring double slope omega} {
    variable ring_frequency
    variable low_frequency
    set w2 [expr {2.0 * [pi] * (2.0 * $ring_frequency - $low_frequency)}]
    set best {}
    for {set step 0} {$step <= 200} {incr step} {
        set tau_low [expr {$step * 0.1e-9}]
        set ratio [cmul [cdiv $ring [list $slope 0.0]] [list 1.0 [expr {$omega * $tau_low}]]]
        set sign [expr {[lindex $ratio 0] < 0.0 ? -1.0 : 1.0}]
        set ratio [list [expr {$sign * [lindex $ratio 0]}] [expr {$sign * [lindex $ratio 1]}]]
        set angle [phase $ratio]
        if {$angle <= 0.0 || $angle >= [pi] / 2.0} {
            continue
        }
        set wt [expr {1.0 / tan($angle)}]
        set tau_high [expr {$wt / $omega}]
        set weight [expr {$sign * [cabs $ratio] * sqrt(1.0 + $wt * $wt) / $wt}]
        set model [cmul [cdiv [list 0.0 [expr {$weight * $slope * $w2 * $tau_high}]] [list 1.0 [expr {$w2 * $tau_high}]]] \
            [pole $w2 $tau_low]]
        set error [cabs [csub $model $double]]
        if {$best eq "" || $error < [lindex $best 0]} {
            set best [list $error $weight $tau_high $tau_low]
        }
    }
    if {$best eq ""} {
        error "vagc feedthrough [format {%.3g %+.3gj} {*}$ring] fits no high-pass with a pole"
    }
    return [lrange $best 1 end]
}

# Fit every parameter from the deck figures
proc fit::parameters {figures corner} {
    variable aux_codes
    variable aux_offset
    variable feed_offset
    variable codes
    variable sweep_codes
    variable reference_code
    variable steering_offsets
    variable ring_frequency
    variable main_point
    variable load_point
    variable servo_step
    set iref [iref [dict get $corner temp]]
    set omega [expr {2.0 * [pi] * $ring_frequency}]
    set p [dict create]
    set report {}

    # references
    dict set p vmid_ratio [expr {[get $figures vmid] / [get $figures vdda]}]
    dict set p kick_ratio [expr {([get $figures vkick] - [get $figures vmid]) / [get $figures vdda]}]
    dict set p iref_nom 10e-6
    dict set p g_switch [get $figures switch_g]

    # DAC from a unit copy of nbias; the ring's diode has nine units
    set unit0 [expr {abs([get $figures nbias_unit.0])}]
    set to_codes [expr {9.0 * 112.0 / $iref}]
    dict set p dac_base [expr {$unit0 * $to_codes}]
    foreach bit {0 1 2 3 4 5 6} {
        dict set p dac_w$bit [expr {(abs([get $figures nbias_unit.bit$bit]) - $unit0) * $to_codes}]
    }
    dict set p dac_divisor 112.0
    set inbias_ref [expr {$iref * (74.0 + $reference_code) / 112.0}]
    dict set p inbias_ref $inbias_ref

    # stage elements at each code, and their laws against I(nbias)
    set names {gm gn tau_next tau_fb k ca cb gon gb cab can cbn}
    foreach name [concat inbias $names] {
        set law($name) {}
    }
    foreach code $codes {
        set e [stage_elements $figures code$code $omega]
        lappend law(inbias) [inbias $p $code $iref]
        lappend law(gm) [dict get $e gm]
        lappend law(gn) [expr {[dict get $e gn] / [dict get $e gm]}]
        lappend law(tau_fb) [expr {tan([dict get $e lag_fb]) / $omega}]
        lappend law(tau_next) [expr {tan([dict get $e lag_next]) / $omega}]
        lappend law(k) [expr {[dict get $e ga] / [dict get $e gm]}]
        foreach name {ca cb gon gb cab can cbn} {
            lappend law($name) [dict get $e $name]
        }
        lappend report [format "fit: code %3d  I(nbias) %.3f uA  Gm %.2f uS  g_n %.4f  k %.4f  lag o_next %.2f deg  lag o_fb %.2f deg  Ca %.1f fF  Cb %.1f fF" \
            $code [expr {[lindex $law(inbias) end] * 1e6}] [expr {[dict get $e gm] * 1e6}] [lindex $law(gn) end] \
            [lindex $law(k) end] [expr {[dict get $e lag_next] * 180 / [pi]}] [expr {[dict get $e lag_fb] * 180 / [pi]}] \
            [expr {[dict get $e ca] * 1e15}] [expr {[dict get $e cb] * 1e15}]]
    }
    foreach name {gm tau_next tau_fb k ca cb gon gb} {
        lassign [power_law $law(inbias) $law($name) $inbias_ref] value exponent worst
        dict set p ${name}_ref $value
        dict set p ${name}_exp $exponent
        lappend report [format "fit: law %-8s %.4g at I(nbias) %.3f uA, exponent %.4f, worst error %.2f%%" \
            $name $value [expr {$inbias_ref * 1e6}] $exponent [expr {100.0 * $worst}]]
    }
    foreach name {gn cab can cbn} parameter {gn_ratio c_ab c_an c_bn} {
        dict set p $parameter [expr {[tcl::mathop::+ {*}$law($name)] / [llength $law($name)]}]
    }

    # main pair's knee from the compression of o_fb at each sweep code
    set xs [get $figures sweep$reference_code.x]
    set knees {}
    set currents {}
    foreach code $sweep_codes {
        set fb [get $figures sweep$code.fb]
        set gm_code [slope $xs $fb 0.005]
        lappend knees [tanh_knee $main_point [expr {[odd $xs $fb $main_point] / ($gm_code * $main_point)}]]
        lappend currents [inbias $p $code $iref]
    }
    lassign [power_law $currents $knees $inbias_ref] vk_ref vk_exp
    dict set p vk_ref $vk_ref
    dict set p vk_exp $vk_exp

    # gl: in the sweep the a node carries only gl and gates, and sinks as a rises
    set load {}
    foreach i [get $figures sweep$reference_code.load] {
        lappend load [expr {-$i}]
    }
    set ga_sweep [slope $xs $load 0.005]
    dict set p vgl [expr {2.0 * [tanh_knee $load_point [expr {[odd $xs $load $load_point] / ($ga_sweep * $load_point)}]]}]

    # sensor pair: replica current, its gain to the pin, and its mirrors' pole
    set rep [get $figures sweep$reference_code.rep]
    set pin [get $figures sweep$reference_code.pin]
    set gs [slope $xs $rep 0.005]
    set vk_sensor [tanh_knee $main_point [expr {[odd $xs $rep $main_point] / ($gs * $main_point)}]]
    dict set p vk_sensor $vk_sensor
    dict set p sensor_ratio [expr {2.0 * $vk_sensor * $gs / $iref}]
    dict set p pin_gain [expr {[odd $xs $pin $main_point] / [odd $xs $rep $main_point]}]

    # The sensor mirrors' pole from the current into a shorted pin at the ring frequency against
    # the DC gain, and the pin's own admittance from the same pin on the electrode
    set short [admittance $figures sensor.short ring]
    set electrode [admittance $figures sensor.electrode ring]
    set pin_voltage [admittance $figures sensor.pin ring]
    set attenuation [expr {[cabs $short] / abs([slope $xs $pin 0.005])}]
    dict set p tau_sensor [expr {$attenuation < 1.0 ? sqrt(1.0 / ($attenuation * $attenuation) - 1.0) / $omega : 0.0}]
    set pin_load [cdiv [csub $short $electrode] $pin_voltage]
    dict set p g_pin [lindex $pin_load 0]
    dict set p c_pin [expr {[lindex $pin_load 1] / $omega}]

    # detector: the rounding of the rectifier at rest from the DC sweep, then its halves and
    # reference from its current at two amplitudes at the ring frequency
    set det [get $figures sweep$reference_code.det]
    set magnitudes {}
    set values {}
    foreach x $xs r $rep d $det {
        if {abs($x) >= 0.015} {
            lappend magnitudes [expr {abs($r)}]
            lappend values $d
        }
    }
    lassign [line $magnitudes $values] det_zero det_slope
    dict set p det_round [expr {max(($det_zero - [at $xs $det 0.0]) / (-$det_slope), 1e-9)}]
    set detector [detector_fit $p $figures $iref $omega]
    dict for {name value} $detector {
        dict set p $name $value
    }
    lappend report [format "fit: detector halves %.4f and %.4f, poles %.2f and %.2f ns, reference %.4f of iref" \
        [dict get $p det_pos] [dict get $p det_neg] [expr {[dict get $p tau_pos] * 1e9}] \
        [expr {[dict get $p tau_neg] * 1e9}] [dict get $p det_ref]]

    # aux knee from its full tail against aux off
    set aux {}
    foreach on [get $figures aux$reference_code.next] off [get $figures sweep$reference_code.next] {
        lappend aux [expr {$on - $off}]
    }
    set gaux_full [slope $xs $aux 0.005]
    dict set p vk_aux [tanh_knee $main_point [expr {[odd $xs $aux $main_point] / ($gaux_full * $main_point)}]]

    # aux share against vagc from its low-frequency gain
    set off_low [admittance $figures code$reference_code.na low]
    set full_low [expr {[lindex [admittance $figures aux_full.na low] 0] - [lindex $off_low 0]}]
    set levels {}
    set logits {}
    set shares {}
    foreach index [lsearch -all $steering_offsets *] {
        set low [admittance $figures steer$index.na low]
        set share [expr {([lindex $low 0] - [lindex $off_low 0]) / $full_low}]
        lappend shares $share
        if {$share > 0.05 && $share < 0.95} {
            lappend levels [expr {[get $figures steer$index.vagc] - [get $figures vmid]}]
            lappend logits [expr {log(1.0 / $share - 1.0)}]
        }
    }
    if {[llength $levels] < 3} {
        error "the aux share crosses 5 to 95% at [llength $levels] control levels, 3 needed"
    }
    lassign [line $levels $logits] intercept gradient
    dict set p aux_slope [expr {1.0 / $gradient}]
    dict set p aux_mid [expr {-$intercept / $gradient}]

    # Aux gain and lag at the ring frequency at each aux code: what the aux adds to the measured
    # stage transfer, taken as a current into the model's stage. This holds the aux's own lag and the
    # input capacitance that its tail brings with it. Then vagc's feedthrough through the aux tail
    # into a, b and o_next, as a high-pass of the tail current: the loop's ripple at f reaches the
    # ring this way.
    set share [expr {1.0 / (1.0 + exp(($aux_offset - [dict get $p aux_mid]) / [dict get $p aux_slope]))}]
    set feed_share [expr {1.0 / (1.0 + exp(($feed_offset - [dict get $p aux_mid]) / [dict get $p aux_slope]))}]
    foreach name {inbias aux_ratio tau_aux feed_a feed_b feed_n tau_feed_a tau_feed_b tau_feed_n tau_pass_a tau_pass_b tau_pass_n} {
        set law($name) {}
    }
    foreach code $aux_codes {
        set inbias [inbias $p $code $iref]
        lappend law(inbias) $inbias
        set change [csub [measured_transfer $figures aux$code] [measured_transfer $figures code$code]]
        lassign [model_stage $p $inbias $omega] ratio stage_load gm
        set gaux [cdiv [cmul $change $stage_load] [csub {1.0 0.0} $ratio]]
        set lag_aux [expr {-[phase $gaux]}]
        lappend law(tau_aux) [expr {max(tan($lag_aux) / $omega, 1e-12)}]
        lappend law(aux_ratio) [expr {[cabs $gaux] / cos($lag_aux) / ($gm * $share)}]
        lappend report [format "fit: aux at code %3d, share %.3f: %.4f of Gm, lag %.2f deg" \
            $code $share [lindex $law(aux_ratio) end] [expr {$lag_aux * 180 / [pi]}]]
        set slope [expr {-2.0 * [dict get $p vk_aux] * [lindex $law(aux_ratio) end] * $gm * $feed_share \
            * (1.0 - $feed_share) / [dict get $p aux_slope]}]
        foreach node {a b n} {
            lassign [feed_fit [admittance $figures feed$code.$node ring] \
                [admittance $figures feed$code.$node double] $slope $omega] weight tau_high tau_low
            lappend law(feed_$node) $weight
            lappend law(tau_feed_$node) $tau_high
            lappend law(tau_pass_$node) [expr {max($tau_low, 1e-12)}]
        }
        lappend report [format "fit: vagc feedthrough at code %3d into a %.4f, b %.4f, o_next %.4f of the tail current" \
            $code [lindex $law(feed_a) end] [lindex $law(feed_b) end] [lindex $law(feed_n) end]]
    }
    foreach name {aux_ratio tau_aux tau_feed_a tau_feed_b tau_feed_n tau_pass_a tau_pass_b tau_pass_n} {
        lassign [power_law $law(inbias) $law($name) $inbias_ref] value exponent worst
        dict set p ${name}_ref $value
        dict set p ${name}_exp $exponent
    }
    foreach node {a b n} {
        set magnitudes {}
        set signs {}
        foreach value $law(feed_$node) {
            lappend magnitudes [expr {abs($value)}]
            lappend signs [expr {$value < 0 ? -1 : 1}]
        }
        if {[llength [lsort -unique $signs]] != 1} {
            error "vagc feedthrough into $node changes sign over the codes: $law(feed_$node)"
        }
        lassign [power_law $law(inbias) $magnitudes $inbias_ref] value exponent worst
        dict set p feed_${node}_ref [expr {[lindex $signs 0] * $value}]
        dict set p feed_${node}_exp $exponent
    }
    lappend report [format "fit: aux at DC from the sweep %.4f of Gm" \
        [expr {abs($gaux_full) / [slope $xs [get $figures sweep$reference_code.fb] 0.005]}]]

    # PI filter of the detector: Y = g + jw Cr + jw Ci/(1 + jw R Ci)
    foreach frequency {1e3 1e6 100e6} {
        set y($frequency) [get $figures filter.$frequency]
    }
    set g_out [expr {-[lindex $y(1e3) 0]}]
    set c_total [expr {-[lindex $y(1e3) 1] / (2.0 * [pi] * 1e3)}]
    set w [expr {2.0 * [pi] * 100e6}]
    set re_high [expr {-[lindex $y(100e6) 0] - $g_out}]
    set c_high [expr {-[lindex $y(100e6) 1] / $w}]
    # At 100 MHz the integrating capacitor is nearly a short behind R; refine from there.
    set agc_r [expr {1.0 / $re_high}]
    set agc_cr $c_high
    set agc_ci [expr {$c_total - $agc_cr}]
    foreach step {1 2 3 4 5} {
        set wrc [expr {$w * $agc_r * $agc_ci}]
        set agc_r [expr {1.0 / ($re_high * (1.0 + 1.0 / ($wrc * $wrc)))}]
        set agc_cr [expr {$c_high - $agc_ci / (1.0 + $wrc * $wrc)}]
        set agc_ci [expr {$c_total - $agc_cr}]
    }
    dict set p agc_g [expr {max($g_out, 0.0)}]
    dict set p agc_r $agc_r
    dict set p agc_ci $agc_ci
    dict set p agc_cr $agc_cr

    # servos: rate from the small step's ramp, limit from the large step
    lassign [get $figures servo.a_small] first second
    dict set p a_servo_ki [expr {abs($second - $first) / 0.5e-6 / $servo_step}]
    dict set p a_servo_itrim [expr {abs([get $figures servo.a_large])}]
    lassign [get $figures servo.pin_small] first second
    dict set p pin_servo_ki [expr {abs($second - $first) / 0.5e-6 / $servo_step}]
    dict set p pin_servo_itrim [expr {abs([get $figures servo.pin_large])}]

    # comparator
    dict set p comp_gain [get $figures comp.gain]

    return [list $p $report]
}

# Write the model card
proc fit::write_card {path parameters corner header} {
    variable model_name
    set channel [open $path w]
    puts $channel "* taphase model card, written by model/fit.tcl from the block benches"
    puts $channel "* corner: [file normalize $header], [dict get $corner vdd] V, [dict get $corner temp] C"
    puts $channel ".model $model_name taphase ("
    foreach name [lsort [dict keys $parameters]] {
        puts $channel [format "+ %s = %.8g" $name [dict get $parameters $name]]
    }
    puts $channel "+ )"
    close $channel
}

proc fit::main {arguments} {
    if {[llength $arguments] < 3 || [llength $arguments] % 2 == 0} {
        puts stderr "usage: fit.tcl HEADER NETLIST WORK ?-out FILE?"
        return 2
    }
    lassign $arguments header netlist work
    set out ""
    foreach {option value} [lrange $arguments 3 end] {
        switch -- $option {
            -out { set out $value }
            default {
                puts stderr "fit.tcl: unknown option $option"
                return 2
            }
        }
    }
    foreach file [list $header $netlist] {
        if {![file isfile $file]} {
            puts stderr "fit.tcl: $file: no such file"
            return 1
        }
    }
    set header [file normalize $header]
    set netlist [file normalize $netlist]
    file mkdir $work
    set work [file normalize $work]
    if {$out eq ""} {
        set out [file join $work taphase_fit.spice]
    }

    try {
        set corner [corner $header]
        set vdd [dict get $corner vdd]
        puts "fit: corner [dict get $corner vdd] V, [dict get $corner temp] C"

        # one thread a run, and the kit's parameter handling
        set channel [open [file join $work .spiceinit] w]
        puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
        close $channel

        set figures [dict create]
        foreach {name generator} {bias bias_deck stage stage_deck sweep sweep_deck sensor sensor_deck detector detector_deck servo servo_deck comp comp_deck} {
            set figures [dict merge $figures [run_deck $work $name [$generator $header $netlist $vdd $figures]]]
            if {$name eq "detector"} {
                set figures [dict merge $figures [detector_figures [file join $work detector.dat]]]
            }
        }
        lassign [parameters $figures $corner] parameters report
        foreach line $report {
            puts $line
        }
        write_card $out $parameters $corner $header
    } on error message {
        puts stderr "fit.tcl: $message"
        return 1
    }
    puts "fit: wrote $out"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [fit::main $argv]
}
