# trim bench

# A die is trimmed once, at the tester's condition, and keeps its code: the search runs at 1.8 V
# and 27 C on the corner's models and the sample's mismatch, then the corner's own supply and
# temperature read the pre-trim and trimmed imbalance and the phase.

package require Tcl 8.6

namespace eval ::bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tester_vdd 1.8       ;# the production tester's condition
    variable tester_temp 27
    variable freq 915e6
    variable log {}               ;# channel of trim.log
    variable nreading 0
    variable tester_readings {}   ;# code -> reading at the tester's condition
    # Any of these in ngspice's output voids the run. Gmin or source stepping that fails and is
    # followed by another method is not an error by itself; an operating point that only the
    # transient op finds is (gmin and source stepping both failed: it may not be the circuit's).
    variable fatal_re {(?i)\merror\M|abort|fatal|not available|no such|unknown|cannot|can't|could not|singular|not found|not parsed|transient op started}
}
source [file join $::bench::root trim trim.tcl]
source [file join $::bench::root tools bench_env.tcl]
source [file join $::bench::root tools code_window.tcl]

proc ::bench::fail {msg} {
    return -code error -errorcode {OSABALNA TRIM BENCH} $msg
}

proc ::bench::note {msg} {
    variable log
    if {$log ne ""} {
        puts $log $msg
        flush $log
    }
}

proc ::bench::read_text {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# c_nom as lna_degen states it, checked against the fixture
proc ::bench::c_nom {} {
    variable root
    set degen [file join $root spice lna_degen.spice]
    set c [::osabalna::trim::read_c_nom $degen]
    set fixture [file join $root benches fixture.spice]
    set f [::osabalna::trim::read_fixture_c_nom $fixture]
    if {$f ne "" && $f != $c} {
        fail "c_nom disagrees: $degen states $c, $fixture sets .param c_nom = $f"
    }
    return $c
}

# one deck a condition
# Supply and temperature are set after the header to override its own; the netlist, and so the
# mismatch draw, is the same text in both decks.
proc ::bench::write_deck {name vdd temp} {
    variable root
    set path [file join $::env(SIGNOFF_DIR) trim_$name.sp]
    set f [open $path w]
    puts $f "osabalna trim bench, $name run: VDD $vdd V, $temp C"
    puts $f "* Written by trim/bench.tcl for corner $::env(SIGNOFF_CORNER); driven through ngspice's pipe."
    puts $f ".include \"$::env(SIGNOFF_HEADER)\""
    puts $f ".include \"$::env(SIGNOFF_NETLIST)\""
    puts $f ".include \"[file join $root spice osabalna.spice]\""
    puts $f ".include \"[file join $root benches fixture.spice]\""
    puts $f ""
    puts $f "* Condition of this run, after the header's own .temp and .param vdd"
    puts $f ".param vdd = $vdd"
    puts $f ".temp $temp"
    puts $f ""
    puts $f "* Supply, reference current, enable; TRIM3..0 start at 0 and are set by alter per reading"
    puts $f "VDD vdd 0 dc $vdd"
    puts $f "VREFS vref 0 dc $vdd"
    puts $f "IREF vref iref dc 50u"
    puts $f "VEN en 0 dc $vdd"
    puts $f "VT0 trim0 0 dc 0"
    puts $f "VT1 trim1 0 dc 0"
    puts $f "VT2 trim2 0 dc 0"
    puts $f "VT3 trim3 0 dc 0"
    puts $f ""
    puts $f "* RF source: ideal, 50 ohm at 290 K, 100 pF DC block, 0.5 pF pad"
    puts $f "VS s 0 dc 0 ac 1"
    puts $f "* RS at 290 K: ngspice 45 reads a resistor's instance temp as an offset from TNOM (27 C)."
    puts $f "RS s a 50 temp=-10.15"
    puts $f "CDC a rfin 100p"
    puts $f "CPAD rfin 0 0.5p"
    puts $f ""
    puts $f "Xdut vdd 0 rfin outp outn iref en trim0 trim1 trim2 trim3 osabalna"
    puts $f "XLP outp mixer_load"
    puts $f "XLN outn mixer_load"
    puts $f ""
    puts $f "* The temperature the simulator uses and the value of the vdd parameter, as node voltages"
    puts $f "* (checked at every reading)"
    puts $f "BTEMP tcheck 0 V=temper"
    puts $f "BVPAR vcheck 0 V={vdd}"
    puts $f ""
    puts $f ".control"
    puts $f "set num_threads=1"
    puts $f "set numdgt=12"
    puts $f ".endc"
    puts $f ".end"
    close $f
    return $path
}

# ngspice through its pipe
# It reads signoff's start-up file, as the deck benches do: without it (ngspice -n) the kit's
# models read differently and the CS path came out 0.3 to 0.4 dB apart.
proc ::bench::ng_start {name deck} {
    set dir $::env(SIGNOFF_DIR)
    set out [file join $dir trim_$name.out]
    set err [file join $dir trim_$name.err]
    if {![info exists ::env(SPICE_USERINIT_DIR)]
        || ![file readable [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]} {
        fail "SPICE_USERINIT_DIR does not hold signoff's .spiceinit"
    }
    set ch [open |[list ngspice -p $deck 2> $err] r+]
    fconfigure $ch -buffering line -translation auto
    set tr [open $out w]
    set h [dict create name $name chan $ch transcript $tr errfile $err erroffset 0]
    # The deck is read before the first prompt: an empty exchange collects and checks it.
    ng_cmd h ""
    return $h
}

# one command, its output lines
proc ::bench::ng_cmd {hvar cmd} {
    upvar 1 $hvar h
    set ch [dict get $h chan]
    set tr [dict get $h transcript]
    set mark "@@trim-bench-end@@"
    if {$cmd ne ""} {
        puts $ch $cmd
    }
    puts $ch "echo $mark"
    flush $ch
    set lines {}
    while {1} {
        if {[gets $ch line] < 0} {
            set why [ng_errors h]
            fail "ngspice ([dict get $h name] run) ended during \"$cmd\"[expr {$why ne "" ? ": $why" : ""}]"
        }
        puts $tr $line
        if {$line eq $mark} {
            break
        }
        if {[regexp {^ngspice [0-9]+ -> } $line]} {
            continue
        }
        lappend lines $line
    }
    flush $tr
    set why [bad_lines $lines]
    if {$why ne ""} {
        fail "ngspice ([dict get $h name] run) reported, on \"$cmd\": $why"
    }
    set why [ng_errors h]
    if {$why ne ""} {
        fail "ngspice ([dict get $h name] run) reported, on \"$cmd\": $why"
    }
    return $lines
}

# errors on ngspice's error stream since the last look
# ngspice writes that stream unbuffered, so it is complete once the end mark is read.
proc ::bench::ng_errors {hvar} {
    upvar 1 $hvar h
    set f [open [dict get $h errfile] r]
    seek $f [dict get $h erroffset]
    set text [read $f]
    dict set h erroffset [tell $f]
    close $f
    return [bad_lines [split $text \n]]
}

# output lines that void a run
proc ::bench::bad_lines {lines} {
    variable fatal_re
    set bad {}
    foreach line $lines {
        set line [string trim $line]
        if {[regexp $fatal_re $line] && ![regexp {(?i)stepping failed} $line]
                && $line ni $bad} {
            lappend bad $line
        }
    }
    return [join $bad "; "]
}

proc ::bench::ng_stop {hvar} {
    upvar 1 $hvar h
    set ch [dict get $h chan]
    puts $ch "quit"
    flush $ch
    set rest [read $ch]
    puts -nonewline [dict get $h transcript] $rest
    close [dict get $h transcript]
    if {[catch {close $ch} msg]} {
        fail "ngspice ([dict get $h name] run) exited with an error: $msg"
    }
}

# printed vectors as NAME -> {re im}, each exactly once
proc ::bench::ng_print {hvar names} {
    upvar 1 $hvar h
    set num {[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?}
    set lines [ng_cmd h "print [join $names]"]
    set vals [dict create]
    foreach line $lines {
        foreach n $names {
            regsub -all {[][{}()*+?.\\^$|]} $n {\\&} q
            if {[regexp "^\\s*${q}\\s*=\\s*($num)(?:\\s*,\\s*($num))?\\s*\$" $line -> re im]} {
                if {[dict exists $vals $n]} {
                    fail "ngspice printed $n twice: \"$line\""
                }
                dict set vals $n [list [expr {double($re)}] [expr {$im eq "" ? 0.0 : double($im)}]]
            }
        }
    }
    foreach n $names {
        if {![dict exists $vals $n]} {
            fail "ngspice ([dict get $h name] run) gave no value for $n; it printed: [join $lines { | }]"
        }
    }
    return $vals
}

# temperature of the last analysis
proc ::bench::analysis_temp {lines what} {
    set t {}
    foreach line $lines {
        regexp {Doing analysis at TEMP = ([-+0-9.eE]+)} $line -> t
    }
    if {$t eq ""} {
        fail "the $what analysis printed no temperature"
    }
    return $t
}

# one reading: trim pins, AC at 915 MHz
# The first reading of a run solves the operating point on its own and checks the condition
# (supply, the vdd parameter, temperature, enable) and the trim pins there. Later readings check
# the trim sources' levels and go straight to the AC run, whose own operating point is solved
# from scratch either way: a separate op would only repeat it.
proc ::bench::measure {hvar vdd temp code purpose} {
    upvar 1 $hvar h
    variable freq
    variable nreading
    for {set b 0} {$b < 4} {incr b} {
        set level($b) [expr {(($code >> $b) & 1) ? $vdd : 0}]
        ng_cmd h "alter vt$b dc = $level($b)"
    }
    if {![dict exists $h checked]} {
        set lines [ng_cmd h "op"]
        set op_temp [analysis_temp $lines "operating-point"]
        set v [ng_print h {v(vdd) v(vcheck) v(tcheck) v(en) v(trim0) v(trim1) v(trim2) v(trim3) v(rfin) v(outp) v(outn)}]
        set sim_vdd [lindex [dict get $v v(vdd)] 0]
        set sim_temp [lindex [dict get $v v(tcheck)] 0]
        # The condition asked for must be the one simulated.
        if {abs($sim_vdd - $vdd) > 1e-9 * abs($vdd)} {
            fail "reading at code $code ([dict get $h name] run): VDD is $sim_vdd V, not $vdd V"
        }
        set par_vdd [lindex [dict get $v v(vcheck)] 0]
        if {abs($par_vdd - $vdd) > 1e-9 * abs($vdd)} {
            fail "reading at code $code ([dict get $h name] run): the vdd parameter is $par_vdd, not $vdd"
        }
        if {abs($sim_temp - $temp) > 1e-6 || abs($op_temp - $temp) > 1e-6} {
            fail "reading at code $code ([dict get $h name] run): the simulator ran at $op_temp C (temper $sim_temp), not $temp C"
        }
        if {abs([lindex [dict get $v v(en)] 0] - $vdd) > 1e-9 * abs($vdd)} {
            fail "reading at code $code ([dict get $h name] run): EN is not at VDD"
        }
        for {set b 0} {$b < 4} {incr b} {
            set got [lindex [dict get $v v(trim$b)] 0]
            if {abs($got - $level($b)) > 1e-9 * abs($vdd)} {
                fail "reading at code $code ([dict get $h name] run): TRIM$b is at $got V, not $level($b) V"
            }
        }
        dict set h checked 1
        set dc [format "condition checked: simulated VDD %.6g V (parameter vdd %.6g), %.6g C (op at %s C); DC rfin %.4f, outp %.4f, outn %.4f V" \
            $sim_vdd $par_vdd $sim_temp $op_temp \
            [lindex [dict get $v v(rfin)] 0] [lindex [dict get $v v(outp)] 0] [lindex [dict get $v v(outn)] 0]]
    } else {
        set v [ng_print h {@vt0[dc] @vt1[dc] @vt2[dc] @vt3[dc]}]
        for {set b 0} {$b < 4} {incr b} {
            set got [lindex [dict get $v @vt$b\[dc\]] 0]
            if {abs($got - $level($b)) > 1e-9 * abs($vdd)} {
                fail "reading at code $code ([dict get $h name] run): the TRIM$b source is at $got V, not $level($b) V"
            }
        }
        set dc "trim sources checked"
    }
    set lines [ng_cmd h "ac lin 1 $freq $freq"]
    set ac_temp [analysis_temp $lines "AC"]
    if {abs($ac_temp - $temp) > 1e-6} {
        fail "reading at code $code ([dict get $h name] run): the AC analysis ran at $ac_temp C, not $temp C"
    }
    set a [ng_print h {frequency v(outp) v(outn)}]
    set f [lindex [dict get $a frequency] 0]
    if {abs($f - $freq) > 1e-6 * $freq} {
        fail "reading at code $code ([dict get $h name] run): the AC point is at $f Hz, not $freq Hz"
    }
    lassign [dict get $a v(outp)] pr pi
    lassign [dict get $a v(outn)] nr ni
    set ap [expr {hypot($pr, $pi)}]
    set an [expr {hypot($nr, $ni)}]
    if {$an == 0.0} {
        fail "reading at code $code ([dict get $h name] run): v(outn) is zero"
    }
    # arg(v(outp)/v(outn)), in degrees, wrapped into 0..360.
    set ph [expr {(atan2($pi, $pr) - atan2($ni, $nr)) * 180.0 / acos(-1.0)}]
    set ph [expr {$ph - 360.0 * floor($ph / 360.0)}]
    set record [::osabalna::trim::format_record $code $ap $an]
    incr nreading
    note [format "reading %d, %s run, %s, code %d: condition asked VDD %s V, %s C; %s; AC at %s C; TRIM3..0 = %s %s %s %s V; record \"%s\"; imbalance %+.4f dB; phase %.3f deg" \
        $nreading [dict get $h name] $purpose $code $vdd $temp $dc $ac_temp \
        $level(3) $level(2) $level(1) $level(0) \
        $record [::osabalna::trim::imbalance_db $ap $an] $ph]
    return [dict create record $record phase_deg $ph]
}

# the search's reader at the tester's condition
# Each reading is kept: where the corner's condition is the tester's, the corner's figures are these.
proc ::bench::tester_reader {hvar code} {
    upvar #0 $hvar h
    variable tester_vdd
    variable tester_temp
    variable tester_readings
    set r [measure h $tester_vdd $tester_temp $code "search"]
    dict set tester_readings $code $r
    dict get $r record
}

# device parameters that carry the mismatch draw
# instance parameters only: none depends on the supply or the temperature
proc ::bench::params {hvar} {
    upvar 1 $hvar h
    set text {}
    foreach {kind param} {m delvto r resistance c capacitance} {
        lappend text "show $kind : $param" {*}[ng_cmd h "show $kind : $param"]
    }
    set path [file join $::env(SIGNOFF_DIR) trim_[dict get $h name].params]
    set f [open $path w]
    puts $f [join $text \n]
    close $f
    return $text
}

# bench

proc ::bench::main {} {
    variable root
    variable log
    variable tester_vdd
    variable tester_temp

    foreach v {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($v)] || $::env($v) eq ""} {
            fail "environment variable $v is not set"
        }
    }
    if {![file isdirectory $::env(SIGNOFF_DIR)]} {
        fail "SIGNOFF_DIR \"$::env(SIGNOFF_DIR)\" is not a folder"
    }
    env_file SIGNOFF_HEADER
    env_file SIGNOFF_NETLIST
    set vdd [env_number SIGNOFF_VDD]
    set temp [env_number SIGNOFF_TEMP]
    foreach f {spice/osabalna.spice benches/fixture.spice} {
        if {![file isfile [file join $root $f]]} {
            fail "[file join $root $f] is missing"
        }
    }
    set process [expr {[info exists ::env(SIGNOFF_PROCESS)] ? $::env(SIGNOFF_PROCESS) : "?"}]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : "none (no mismatch)"}]

    set log [open [file join $::env(SIGNOFF_DIR) trim.log] w]
    note "osabalna trim bench: corner $::env(SIGNOFF_CORNER), process $process, mismatch seed $seed"
    note "header $::env(SIGNOFF_HEADER)"
    note "netlist $::env(SIGNOFF_NETLIST)"
    set cnom [c_nom]
    note "c_nom = $cnom (spice/lna_degen.spice)"
    if {[catch {::osabalna::window::corner_window [file join $root spice lna_degen.spice]} window]} {
        fail $window
    }
    lassign $window wlo whi
    note "code window: $wlo to $whi for process $process with $::env(SIGNOFF_RES) passives (spice/lna_degen.spice)"

    # search at the tester's condition
    note "tester condition: VDD $tester_vdd V, $tester_temp C, with the corner's models and the sample's mismatch"
    set deck [write_deck tester $tester_vdd $tester_temp]
    set ::bench::tester_h [ng_start tester $deck]
    set p_tester [params ::bench::tester_h]
    set r [::osabalna::trim::search [list ::bench::tester_reader ::bench::tester_h]]
    set code [dict get $r code]
    set trace {}
    foreach pair [dict get $r trace] {
        lappend trace [format "%d: %+.4f dB" {*}$pair]
    }
    note "search: read [join $trace {, }]"
    note [format "search: code %d frozen, %s, residual %+.4f dB at the tester's condition, %d readings" \
        $code [dict get $r status] [dict get $r residual] [dict get $r readings]]

    # pre-trim and trimmed figures at the corner
    # A corner at the tester's own condition is the tester run: its readings stand, and a code the
    # search did not read is read there.
    note "corner condition: VDD $vdd V, $temp C"
    set same [expr {$vdd == $tester_vdd && $temp == $tester_temp}]
    if {$same} {
        note "the corner's condition is the tester's: its figures come from the tester run"
        set readings $::bench::tester_readings
        foreach {c purpose} [list $cnom "pre-trim at c_nom" $code "trimmed, frozen code"] {
            if {![dict exists $readings $c]} {
                dict set readings $c [measure ::bench::tester_h $vdd $temp $c $purpose]
            } else {
                note "code $c, $purpose: the search's reading at code $c"
            }
        }
        ng_stop ::bench::tester_h
        set p_corner $p_tester
        set pre [dict get $readings $cnom]
        set fin [dict get $readings $code]
    } else {
        ng_stop ::bench::tester_h
        set deck [write_deck corner $vdd $temp]
        set h [ng_start corner $deck]
        set p_corner [params h]
        set pre [measure h $vdd $temp $cnom "pre-trim at c_nom"]
        if {$code == $cnom} {
            note "the frozen code is c_nom: the pre-trim reading is also the trimmed one"
            set fin $pre
        } else {
            set fin [measure h $vdd $temp $code "trimmed, frozen code"]
        }
        ng_stop h
    }
    set pre_rec [::osabalna::trim::parse_record [dict get $pre record] $cnom]
    set fin_rec [::osabalna::trim::parse_record [dict get $fin record] $code]

    # same mismatch draw in both runs
    if {$p_tester ne $p_corner} {
        fail "the device parameters differ between the tester and corner runs: the mismatch draw is not the same (see trim_tester.params and trim_corner.params)"
    }
    set ndev [llength [lsearch -all -regexp $p_tester {^\s*(delvto|resistance|capacitance)\s}]]
    note "mismatch draw: device parameters identical in both runs ($ndev lines of delvto, resistance, capacitance; trim_tester.params, trim_corner.params)"

    set imb [::osabalna::trim::imbalance_db [dict get $fin_rec outp] [dict get $fin_rec outn]]
    set pre_imb [::osabalna::trim::imbalance_db [dict get $pre_rec outp] [dict get $pre_rec outn]]
    set phase [dict get $fin phase_deg]
    set figures [list \
        imbalance_db [format %.6g [expr {abs($imb)}]] \
        phase_deg [format %.6g $phase] \
        pretrim_imbalance_db [format %.6g [expr {abs($pre_imb)}]] \
        imbalance_signed_db [format %.6g $imb] \
        pretrim_imbalance_signed_db [format %.6g $pre_imb] \
        tester_imbalance_db [format %.6g [dict get $r imbalance_db]] \
        code $code \
        c_nom $cnom \
        code_window_low $wlo \
        code_window_high $whi \
        code_window_margin [expr {min($code - $wlo, $whi - $code)}] \
        readings [dict get $r readings] \
        out_of_range [dict get $r out_of_range]]
    foreach {n v} $figures {
        note "$n = $v"
    }
    close $log
    set log {}
    foreach {n v} $figures {
        puts "$n = $v"
    }
}

if {[catch {::bench::main} msg opts]} {
    ::bench::note "ERROR: $msg"
    ::bench::note [dict get $opts -errorinfo]
    puts stderr "trim bench error: $msg"
    puts "trim bench error: $msg"
    exit 1
}
exit 0
