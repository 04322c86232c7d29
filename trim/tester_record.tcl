# tester record at tt

# Writes tests/cases/trim/tester_tt.rec: the readings a tester takes at all 16 codes of the
# typical die at 1.8 V and 27 C. signoff runs the trim bench at tt; this script then simulates
# every code on the same header and netlist, in the bench's own deck, and checks each code the
# bench's search read against its record in trim.log.

package require Tcl 8.6

namespace eval ::record {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/osabalna.toml
    variable out build/records/trim_tt
    variable target tests/cases/trim/tester_tt.rec
    variable vdd 1.8
    variable temp 27
    variable freq 915e6
    variable codes 16
    # a plain decimal, as ngspice prints it
    variable number {[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?}
    # any of these in ngspice's output voids the run; failed stepping followed by another method
    # does not
    variable fatal_re {(?i)\merror\M|abort|fatal|not available|no such|unknown|cannot|can't|could not|singular|not found|not parsed|transient op started}
    # what each reading prints
    variable names {v(vdd) v(tcheck) v(en) v(trim0) v(trim1) v(trim2) v(trim3) mp mn}
}
source [file join $::record::root trim trim.tcl]

proc ::record::fail {msg} {
    return -code error -errorcode {OSABALNA TRIM RECORD_RUN} "tester record: $msg"
}

proc ::record::read_text {path} {
    if {![file isfile $path] || [catch {open $path r} f]} {
        fail "\"$path\" is not a readable file"
    }
    set text [read $f]
    close $f
    return $text
}

# the deck: the trim bench's tester deck, with every code in one control loop
proc ::record::deck {header netlist} {
    variable root
    variable vdd
    variable temp
    variable freq
    variable codes
    set lines [list \
        "osabalna tester record: every code at $vdd V, $temp C" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"[file join $root spice osabalna.spice]\"" \
        ".include \"[file join $root benches fixture.spice]\"" \
        "" \
        "* condition, after the header's own" \
        ".param vdd = $vdd" \
        ".temp $temp" \
        "" \
        "* supplies and pins" \
        "VDD vdd 0 dc $vdd" \
        "VREFS vref 0 dc $vdd" \
        "IREF vref iref dc 50u" \
        "VEN en 0 dc $vdd" \
        "VT0 trim0 0 dc 0" \
        "VT1 trim1 0 dc 0" \
        "VT2 trim2 0 dc 0" \
        "VT3 trim3 0 dc 0" \
        "" \
        "* source" \
        "VS s 0 dc 0 ac 1" \
        "* RS at 290 K: ngspice 45 reads a resistor's instance temp as an offset from TNOM (27 C)." \
        "RS s a 50 temp=-10.15" \
        "CDC a rfin 100p" \
        "CPAD rfin 0 0.5p" \
        "" \
        "* dut" \
        "Xdut vdd 0 rfin outp outn iref en trim0 trim1 trim2 trim3 osabalna" \
        "XLP outp mixer_load" \
        "XLN outn mixer_load" \
        "" \
        "* simulated temperature, as a node" \
        "BTEMP tcheck 0 V=temper" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set numdgt=12"]
    for {set c 0} {$c < $codes} {incr c} {
        lappend lines "* code $c"
        for {set b 0} {$b < 4} {incr b} {
            lappend lines "alter vt$b dc = [expr {(($c >> $b) & 1) ? $vdd : 0}]"
        }
        lappend lines "op" "echo \"reading $c\"" \
            "print v(vdd) v(tcheck) v(en) v(trim0) v(trim1) v(trim2) v(trim3)" \
            "ac lin 1 $freq $freq" \
            "let mp = mag(v(outp))" "let mn = mag(v(outn))" "print mp mn" \
            "destroy all"
    }
    lappend lines "echo \"readings done\"" ".endc" ".end"
    return [join $lines \n]\n
}

# ngspice's transcript of the deck: a dict code -> {outp A outn B}
# every code once, its condition checked, both amplitudes positive numbers
proc ::record::readings {transcript} {
    variable vdd
    variable temp
    variable codes
    variable number
    variable names
    variable fatal_re
    set values [dict create]
    set code {}
    set done 0
    foreach line [split $transcript \n] {
        set line [string trim $line]
        if {[regexp $fatal_re $line] && ![regexp {(?i)stepping failed} $line]} {
            fail "ngspice reported \"$line\""
        }
        if {[regexp {^reading ([0-9]+)$} $line -> c]} {
            set code [scan $c %d]
            if {$code >= $codes || [dict exists $values $code]} {
                fail "the transcript has a second or unknown reading of code $code"
            }
            dict set values $code [dict create]
            continue
        }
        if {$line eq "readings done"} {
            set done 1
            continue
        }
        if {$code ne "" && [regexp {^(\S+)\s*=\s*(\S+)$} $line -> name v] && $name in $names} {
            if {![regexp "^$number\$" $v]} {
                fail "code $code: $name = \"$v\" is not a number"
            }
            if {[dict exists $values $code $name]} {
                fail "code $code: $name is printed twice"
            }
            dict set values $code $name [expr {double($v)}]
        }
    }
    if {!$done} {
        fail "the transcript stops before its last reading"
    }
    set result [dict create]
    for {set c 0} {$c < $codes} {incr c} {
        if {![dict exists $values $c]} {
            fail "the transcript holds no reading of code $c"
        }
        set r [dict get $values $c]
        foreach name $names {
            if {![dict exists $r $name]} {
                fail "code $c: no value of $name"
            }
        }

        # condition
        if {abs([dict get $r v(vdd)] - $vdd) > 1e-9 * $vdd || abs([dict get $r v(en)] - $vdd) > 1e-9 * $vdd} {
            fail "code $c: VDD or EN is not at $vdd V"
        }
        if {abs([dict get $r v(tcheck)] - $temp) > 1e-6} {
            fail "code $c: the simulator ran at [dict get $r v(tcheck)] C, not $temp C"
        }
        for {set b 0} {$b < 4} {incr b} {
            set want [expr {(($c >> $b) & 1) ? $vdd : 0.0}]
            if {abs([dict get $r v(trim$b)] - $want) > 1e-9 * $vdd} {
                fail "code $c: TRIM$b is at [dict get $r v(trim$b)] V, not $want V"
            }
        }

        # amplitudes
        foreach name {mp mn} {
            set a [dict get $r $name]
            if {!($a > 0.0) || $a > 1e300} {
                fail "code $c: amplitude $name = $a is not a positive number"
            }
        }
        dict set result $c [dict create outp [dict get $r mp] outn [dict get $r mn]]
    }
    return $result
}

# the records of the bench's search in its trim.log: a dict code -> {outp A outn B}
proc ::record::bench_readings {log} {
    set result [dict create]
    foreach line [split $log \n] {
        if {![regexp {^reading [0-9]+, tester run, search, code ([0-9]+):.* record "([^"]*)";} $line -> c record]} {
            continue
        }
        set r [::osabalna::trim::parse_record $record $c]
        dict set result $c [dict create outp [dict get $r outp] outn [dict get $r outn]]
    }
    if {[dict size $result] == 0} {
        fail "trim.log holds no reading of the search"
    }
    return $result
}

# each code the bench read, within 1e-6 of this run's reading
proc ::record::compare {ours bench} {
    dict for {c r} $bench {
        if {![dict exists $ours $c]} {
            fail "the bench read code $c, which this run lacks"
        }
        foreach name {outp outn} {
            set a [dict get $ours $c $name]
            set b [dict get $r $name]
            if {abs($a - $b) > 1e-6 * max(abs($a), abs($b))} {
                fail "code $c: $name is $a V here and $b V in the bench's trim.log"
            }
        }
    }
    return [lsort -integer [dict keys $bench]]
}

# the commit and any local change to what the run simulates
proc ::record::source_state {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        fail "git names no commit: $commit"
    }
    set changed [exec git -C $root status --porcelain -- spice layout benches signoff trim/bench.tcl trim/trim.tcl]
    if {$changed eq ""} {
        return "commit $commit"
    }
    set folders {}
    foreach line [split $changed \n] {
        lappend folders [lindex [file split [lindex [regexp -all -inline {\S+} $line] end]] 0]/
    }
    return "commit $commit with local changes under [join [lsort -unique $folders] {, }]"
}

proc ::record::main {} {
    variable root
    variable config
    variable out
    variable target
    variable vdd
    variable temp
    variable freq
    cd $root

    # signoff's trim run at tt
    set command [list signoff sim $config trim --corner tt --samples 0 --out $out]
    puts "tester record: [join $command]"
    file mkdir [file dirname $out]
    if {[catch {exec {*}$command 2>@1} said]} {
        puts $said
        fail "signoff sim failed"
    }
    set run [file join $out spec trim tt]
    set header [file normalize [file join $run header.spice]]
    set netlist [file normalize [file join $run cells.spice]]
    set log [read_text [file join $run trim.log]]
    if {![regexp -line {^code = ([0-9]+)$} $log -> kept]} {
        fail "the trim bench gave no code; see [file join $run trim.log]"
    }
    set bench [bench_readings $log]
    set init [file normalize [file join $out spice]]
    if {![file readable [file join $init .spiceinit]]} {
        fail "$init holds no .spiceinit of signoff's"
    }

    # every code
    set dir [file join $out record]
    file mkdir $dir
    set path [file join $dir record_tt.sp]
    set f [open $path w]
    puts -nonewline $f [deck $header $netlist]
    close $f
    puts "tester record: ngspice, 16 codes at $vdd V, $temp C"
    set ::env(SPICE_USERINIT_DIR) $init
    set status [catch {exec ngspice -b $path > [file join $dir record_tt.out] 2> [file join $dir record_tt.err]} said]
    set transcript [read_text [file join $dir record_tt.out]]
    append transcript \n [read_text [file join $dir record_tt.err]]
    if {$status} {
        fail "ngspice failed ($said); see $dir"
    }
    set ours [readings $transcript]

    # the bench's own readings
    set checked [compare $ours $bench]
    puts "tester record: codes $checked agree with the bench's search"

    # the file
    set least 0
    set lines {}
    for {set c 0} {$c < 16} {incr c} {
        set r [dict get $ours $c]
        lappend lines [::osabalna::trim::format_record $c [dict get $r outp] [dict get $r outn]]
        set imb($c) [::osabalna::trim::imbalance_db [dict get $r outp] [dict get $r outn]]
        if {abs($imb($c)) < abs($imb($least))} {
            set least $c
        }
    }
    set stamp [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -timezone :UTC]
    set f [open $target w]
    puts $f "# generated by trim/tester_record.tcl from \"[join $command]\", [source_state], $stamp"
    puts $f "# every code at $vdd V, $temp C, [format %g [expr {$freq / 1e6}]] MHz, volts for a 1 V source; codes $checked as in the bench's trim.log"
    puts $f [join $lines \n]
    close $f
    puts [format "tester record: wrote %s; least |imbalance| %.4f dB at code %d; the bench's search kept code %d" \
        $target [expr {abs($imb($least))}] $least $kept]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::record::main} msg]} {
        puts stderr $msg
        exit 1
    }
    exit 0
}
