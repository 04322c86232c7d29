# bench measure tests
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases measure]

# a case deck with some of its .param lines set, run from the project root
proc run_case {deck params} {
    set fh [open [file join $::cases $deck]]
    set text [read $fh]
    close $fh
    foreach {name value} $params {
        set re "(?n)^\\.(cs)?param $name = .*\$"
        if {![regsub $re $text ".\\1param $name = $value" text]} {
            error "$deck has no .param $name"
        }
    }
    set copy [file join [temporaryDirectory] $deck]
    set fh [open $copy w]
    puts -nonewline $fh $text
    close $fh
    set here [pwd]
    cd $::root
    set rc [catch {exec ngspice -b $copy 2>@1} out]
    cd $here
    file delete $copy
    return $out
}

# the figures a run printed, or its first ERROR line
proc figures {out} {
    set result {}
    foreach line [split $out \n] {
        if {[regexp {^ERROR: (.*)$} $line -> why]} {
            return [list error $why]
        }
        if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set tper_ns [expr {1e9/915e6}]

# wake-up: known steps
test wakeup-rise {a -20 dB start stepping up after 137 cycles} -body {
    puts "measure: wake-up, rise after 137 cycles"
    set f [figures [run_case wakeup_tone.sp {t_step {137/f0} t_mid {137/f0} a_start 0.1}]]
    list [near [dict get $f t_wake_ns] [expr {137*$::tper_ns}] 0.01] \
        [near [dict get $f gain_final_db] 13.979 0.02]
} -result {1 1}

test wakeup-fall {a +6 dB start stepping down after 60 cycles} -body {
    puts "measure: wake-up, fall after 60 cycles"
    set f [figures [run_case wakeup_tone.sp {t_step {60/f0} t_mid {60/f0} a_start 2}]]
    near [dict get $f t_wake_ns] [expr {60*$::tper_ns}] 0.01
} -result 1

test wakeup-last-exit {the last cycle out of the band counts, not the first one in it} -body {
    puts "measure: wake-up, -6 dB for 40 cycles, then -0.9 dB until 300"
    set f [figures [run_case wakeup_tone.sp {t_step {40/f0} t_mid {300/f0} a_start 0.5 a_mid 0.9}]]
    near [dict get $f t_wake_ns] [expr {40*$::tper_ns}] 0.01
} -result 1

test wakeup-band-edge {-1.2 dB until 90 cycles is out of the band, -0.8 dB is not} -body {
    puts "measure: wake-up, -1.2 dB then -0.8 dB"
    set out [figures [run_case wakeup_tone.sp {t_step {50/f0} t_mid {90/f0} a_start 0.8710 a_mid 0.9120}]]
    near [dict get $out t_wake_ns] [expr {50*$::tper_ns}] 0.01
} -result 1

# uncorrected, this drift reads over +1 dB for the first 140 ns
test wakeup-drift {a steep drift of one output after the edge does not move it} -body {
    puts "measure: wake-up, rise after 60 cycles, 30 V drift over 100 ns"
    set f [figures [run_case wakeup_tone.sp {t_step {60/f0} t_mid {60/f0} a_start 0.1 drift 30}]]
    near [dict get $f t_wake_ns] [expr {60*$::tper_ns}] 0.01
} -result 1

# wake-up: no answer
test wakeup-never-out {a steady tone has no start to measure} -body {
    puts "measure: wake-up, steady tone"
    lindex [figures [run_case wakeup_tone.sp {a_start 1}]] 0
} -result error

test wakeup-no-gain {an output under the input has not woken} -body {
    puts "measure: wake-up, output under the input"
    lindex [figures [run_case wakeup_tone.sp {a_final 5m a_in 10m}]] 0
} -result error

# P1dB search: known answers
# a cubic falls 1 dB where 0.75·c3·A² = 1 - 10^(-1/20), A the port amplitude
proc c3_for {p1db_dbm} {
    set a2 [expr {100*1e-3*pow(10, $p1db_dbm/10.0)}]
    expr {(1 - pow(10, -1/20.0))/(0.75*$a2)}
}

test p1db-minus-10 {a cubic with its 1 dB point at -10 dBm} -body {
    puts "measure: P1dB of a cubic at -10 dBm"
    set f [figures [run_case p1db_cubic.sp [list c3 [c3_for -10]]]]
    near [dict get $f ip1db_dbm] -10 0.1
} -result 1

test p1db-minus-3 {a cubic with its 1 dB point at -3 dBm} -body {
    puts "measure: P1dB of a cubic at -3 dBm"
    set f [figures [run_case p1db_cubic.sp [list c3 [c3_for -3]]]]
    near [dict get $f ip1db_dbm] -3 0.1
} -result 1

test p1db-small-signal {the small-signal gain is the cubic's linear gain} -body {
    set f [figures [run_case p1db_cubic.sp [list c3 [c3_for -10] gain 2.5]]]
    near [dict get $f gain_ss_rfin_db] [expr {20*log10(2.5)}] 0.02
} -result 1

# P1dB search: no answer
test p1db-expanding {a cubic that expands has no 1 dB point} -body {
    puts "measure: P1dB of an expanding cubic"
    lindex [figures [run_case p1db_cubic.sp [list c3 [expr {-[c3_for -10]}]]]] 0
} -result error

test p1db-no-output {an output of zero gives no figure} -body {
    puts "measure: P1dB with no output"
    lindex [figures [run_case p1db_cubic.sp {gain 0}]] 0
} -result error

test p1db-ac-disagrees {a transient 0.5 dB from the AC gain is not at its operating point} -body {
    puts "measure: P1dB with the AC gain 0.5 dB off"
    lindex [figures [run_case p1db_cubic.sp {ac_offset_db 0.5}]] 0
} -result error

cleanupTests
