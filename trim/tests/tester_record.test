# tester record generator tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root trim tester_record.tcl]

# a transcript as ngspice prints it: every code at 1.8 V and 27 C, OUTN rising with the code
proc transcript {{skip {}} {change {}}} {
    set out {"Circuit: osabalna tester record" "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"}
    for {set c 0} {$c < 16} {incr c} {
        if {$c == $skip} {
            continue
        }
        set v [dict create v(vdd) 1.8 v(tcheck) 27 v(en) 1.8 mp [expr {2.0 - 0.01 * $c}] mn [expr {1.8 + 0.05 * $c}]]
        for {set b 0} {$b < 4} {incr b} {
            dict set v v(trim$b) [expr {(($c >> $b) & 1) ? 1.8 : 0.0}]
        }
        if {[dict exists $change $c]} {
            set v [dict merge $v [dict get $change $c]]
        }
        lappend out "reading $c"
        foreach name {v(vdd) v(tcheck) v(en) v(trim0) v(trim1) v(trim2) v(trim3)} {
            lappend out [format "%s = %.12e" $name [dict get $v $name]]
        }
        foreach name {mp mn} {
            set x [dict get $v $name]
            lappend out [expr {[string is double $x] ? [format "%s = %.12e" $name $x] : "$name = $x"}]
        }
    }
    lappend out "readings done"
    join $out \n
}

proc record_error {script} {
    if {[catch {uplevel 1 $script} msg]} {
        return $msg
    }
    return "no error"
}

# the transcript

test tester_record-1.1 {every code's amplitudes, known answer} -body {
    set r [::record::readings [transcript]]
    list [dict size $r] [dict get $r 0] [dict get $r 15]
} -result {16 {outp 2.0 outn 1.8} {outp 1.85 outn 2.55}}

test tester_record-1.2 {a missing code fails} -body {
    record_error {::record::readings [transcript 7]}
} -result {tester record: the transcript holds no reading of code 7}

test tester_record-1.3 {a garbled amplitude fails} -body {
    record_error {::record::readings [transcript {} {3 {mn 1.9x}}]}
} -result {tester record: code 3: mn = "1.9x" is not a number}

test tester_record-1.4 {a zero amplitude fails} -body {
    record_error {::record::readings [transcript {} {9 {mp 0.0}}]}
} -result {tester record: code 9: amplitude mp = 0.0 is not a positive number}

test tester_record-1.5 {a trim pin off its level fails} -body {
    record_error {::record::readings [transcript {} {5 {v(trim2) 0.0}}]}
} -result {tester record: code 5: TRIM2 is at 0.0 V, not 1.8 V}

test tester_record-1.6 {another temperature fails} -body {
    record_error {::record::readings [transcript {} {0 {v(tcheck) 85.0}}]}
} -result {tester record: code 0: the simulator ran at 85.0 C, not 27 C}

test tester_record-1.7 {a transcript cut short fails} -body {
    record_error {::record::readings [string map {"readings done" ""} [transcript]]}
} -result {tester record: the transcript stops before its last reading}

test tester_record-1.8 {an ngspice error fails} -body {
    record_error {::record::readings "Error: singular matrix\n[transcript]"}
} -result {tester record: ngspice reported "Error: singular matrix"}

# the bench's trim.log

set log {osabalna trim bench: corner tt, process tt, mismatch seed none (no mismatch)
reading 1, tester run, search, code 8: condition asked VDD 1.8 V, 27 C; record "code 8 outp 1.92 outn 2.2"; imbalance -1.1828 dB; phase 179.730 deg
reading 2, tester run, search, code 4: condition asked VDD 1.8 V, 27 C; record "code 4 outp 1.96 outn 2.0"; imbalance -0.1755 dB; phase 179.880 deg
reading 3, corner run, pre-trim at c_nom, code 4: condition asked VDD 1.8 V, 27 C; record "code 4 outp 1.5 outn 1.5"; imbalance +0.0000 dB; phase 179.629 deg
code = 4}

test tester_record-2.1 {the search's readings, not the corner run's} -body {
    ::record::bench_readings $log
} -result {8 {outp 1.92 outn 2.2} 4 {outp 1.96 outn 2.0}}

test tester_record-2.2 {a log without readings fails} -body {
    record_error {::record::bench_readings "code = 4"}
} -result {tester record: trim.log holds no reading of the search}

test tester_record-2.3 {a garbled record in the log fails} -body {
    catch {::record::bench_readings [string map {"outp 1.92" "outp x"} $log]} msg
    set msg
} -result {trim: bad tester record "code 8 outp x outn 2.2": outp amplitude "x" is not a number}

# the check against the bench

test tester_record-3.1 {equal readings agree} -body {
    ::record::compare [::record::readings [transcript]] [::record::bench_readings $log]
} -result {4 8}

test tester_record-3.2 {a reading off by more than 1e-6, either way, fails} -body {
    set ours [::record::readings [transcript]]
    set high [dict create 8 [dict create outp 1.9200021 outn 2.2]]
    set low [dict create 8 [dict create outp 1.9199979 outn 2.2]]
    list [record_error {::record::compare $ours $high}] [record_error {::record::compare $ours $low}] \
        [record_error {::record::compare $high $ours}]
} -result {{tester record: code 8: outp is 1.92 V here and 1.9200021 V in the bench's trim.log} {tester record: code 8: outp is 1.92 V here and 1.9199979 V in the bench's trim.log} {tester record: the bench read code 0, which this run lacks}}

# the deck

test tester_record-4.1 {the deck sets each code's pins} -body {
    set deck [::record::deck /h.spice /n.spice]
    list [llength [regexp -all -inline {echo "reading [0-9]+"} $deck]] \
        [regexp {\* code 5\nalter vt0 dc = 1.8\nalter vt1 dc = 0\nalter vt2 dc = 1.8\nalter vt3 dc = 0\n} $deck]
} -result {16 1}

cleanupTests
