# search.test: the successive-approximation trim search (trim/trim.tcl) on fixture tables.
#
# A fixture is the imbalance in dB at each code 0..15, falling as the code rises as on the die
# (a higher code lowers Rdeg and raises OUTN). The fixture reader turns it into tester records,
# OUTN at 11.9 mV and OUTP set by the imbalance, printed to six digits as a tester would, and
# notes every code it is asked for.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] trim.tcl]

# Balance between codes 5 and 6, nearer 6.
set table_6 {2.30 1.85 1.42 1.01 0.62 0.24 -0.12 -0.47 -0.80 -1.12 -1.42 -1.71 -1.99 -2.25 -2.50 -2.74}
# Balance just above code 11.
set table_11 {4.10 3.70 3.30 2.90 2.50 2.10 1.70 1.35 1.00 0.68 0.37 0.06 -0.24 -0.53 -0.81 -1.08}
# OUTP larger at every code: balance lies beyond code 15.
set table_high {6.00 5.60 5.20 4.80 4.45 4.10 3.75 3.40 3.05 2.70 2.38 2.05 1.75 1.45 1.17 0.90}
# OUTN larger at every code: balance lies below code 0.
set table_low {-0.70 -1.10 -1.48 -1.85 -2.20 -2.55 -2.88 -3.20 -3.50 -3.80 -4.08 -4.35 -4.60 -4.85 -5.08 -5.30}
# The sign turns between 14 and 15: code 15 is the best, and in range.
set table_edge15 {7.0 6.5 6.0 5.5 5.0 4.5 4.0 3.5 3.0 2.5 2.0 1.5 1.0 0.65 0.30 -0.20}
# The sign turns between 0 and 1: code 0 is the best, and in range.
set table_edge0 {0.20 -0.30 -0.75 -1.20 -1.60 -2.00 -2.40 -2.75 -3.10 -3.45 -3.75 -4.05 -4.35 -4.60 -4.85 -5.10}
# Exactly balanced at code 4.
set table_zero {1.60 1.20 0.80 0.40 0.0 -0.40 -0.80 -1.20 -1.60 -2.00 -2.40 -2.80 -3.20 -3.60 -4.00 -4.40}

set ::asked {}
# One reading of a fixture; swap exchanges OUTP and OUTN in the record.
proc fixture_reader {table swap code} {
    lappend ::asked $code
    set outn 0.0119
    set outp [expr {$outn * pow(10.0, [lindex $table $code] / 20.0)}]
    if {$swap} {
        lassign [list $outn $outp] outp outn
    }
    format "code %d outp %.6g outn %.6g" $code $outp $outn
}

# The search on a fixture: {code imbalance readings out_of_range residual} and the codes read.
proc run {table {swap 0}} {
    set ::asked {}
    set r [::osabalna::trim::search [list fixture_reader $table $swap]]
    list [dict get $r code] [format %.2f [dict get $r imbalance_db]] [dict get $r readings] \
         [dict get $r out_of_range] [format %.2f [dict get $r residual]] $::asked
}

# (a) A known imbalance maps to a known code.

test search-1.1 {balance near code 6: the search reads 8, 4, 6, 5 and keeps 6} -body {
    run $table_6
} -result {6 -0.12 4 0 -0.12 {8 4 6 5}}

test search-1.2 {balance near code 11: the search reads 8, 12, 10, 11 and keeps 11} -body {
    run $table_11
} -result {11 0.06 4 0 0.06 {8 12 10 11}}

test search-1.3 {the result dict carries the trace of codes and imbalances read} -body {
    set ::asked {}
    set r [::osabalna::trim::search [list fixture_reader $table_6 0]]
    set out {}
    foreach pair [dict get $r trace] {
        lappend out [lindex $pair 0] [format %.2f [lindex $pair 1]]
    }
    list $out [dict get $r status]
} -result {{8 -0.80 4 0.62 6 -0.12 5 0.24} {in range}}

test search-1.4 {an exact balance at a trial code is kept} -body {
    run $table_zero
} -result {4 0.00 4 0 0.00 {8 4 2 3}}

# (b) Swapped channels give the opposite direction of search.

test search-2.1 {swapped channels: the first reading has the opposite sign} -body {
    set a [lindex [dict get [::osabalna::trim::search [list fixture_reader $table_6 0]] trace] 0 1]
    set b [lindex [dict get [::osabalna::trim::search [list fixture_reader $table_6 1]] trace] 0 1]
    list [format %.2f $a] [format %.2f $b]
} -result {-0.80 0.80}

test search-2.2 {swapped channels, balance near 6: the search climbs from 8 instead of falling} -body {
    run $table_6 1
} -result {15 2.74 4 1 2.74 {8 12 14 15}}

test search-2.3 {swapped channels, balance near 11: the search falls from 8 instead of climbing} -body {
    run $table_11 1
} -result {0 -4.10 5 1 -4.10 {8 4 2 1 0}}

test search-2.4 {every decision is the opposite one: the second trial is 12 against 4, and 4 against 12} -body {
    list [lindex [run $table_6 0] end 1] [lindex [run $table_6 1] end 1] \
         [lindex [run $table_11 0] end 1] [lindex [run $table_11 1] end 1]
} -result {4 12 12 4}

# (c) A garbled reading fails, and the error names the record.

proc garbling_reader {bad_code record code} {
    lappend ::asked $code
    if {$code == $bad_code} {
        return $record
    }
    fixture_reader $::table_6 0 $code
}

test search-3.1 {a garbled reading stops the search with an error quoting the record} -body {
    set ::asked {}
    list [catch {::osabalna::trim::search [list garbling_reader 4 "code 4 outp 0.01x outn 0.0119"]} msg] \
         $msg $::errorCode
} -result {1 {trim: bad tester record "code 4 outp 0.01x outn 0.0119": outp amplitude "0.01x" is not a number} {OSABALNA TRIM RECORD {outp amplitude "0.01x" is not a number}}}

test search-3.2 {no reading is taken after the garbled one} -body {
    set ::asked {}
    catch {::osabalna::trim::search [list garbling_reader 4 "code 4 outp 0.0123"]}
    lsort -unique $::asked
} -result {4 8}

test search-3.3 {a record of another code than the one asked for fails} -body {
    catch {::osabalna::trim::search [list garbling_reader 8 "code 9 outp 0.0123 outn 0.0119"]} msg
    set msg
} -result {trim: bad tester record "code 9 outp 0.0123 outn 0.0119": it reads code 9, but code 8 was asked for}

test search-3.4 {an empty reading fails, never a zero} -body {
    catch {::osabalna::trim::search [list garbling_reader 8 ""]} msg
    set msg
} -result {trim: bad tester record "": the record is empty}

proc failing_reader {code} {
    error "ngspice run at code $code failed"
}

test search-3.5 {a reader that fails (a failed simulation) stops the search, naming the code} -body {
    catch {::osabalna::trim::search failing_reader} msg
    set msg
} -result {trim: reading code 8 failed: ngspice run at code 8 failed}

# (d) Codes outside the range are reported, at both ends.

test search-4.1 {OUTP larger up to code 15: code 15, out of range, with the residual} -body {
    run $table_high
} -result {15 0.90 4 1 0.90 {8 12 14 15}}

test search-4.2 {OUTN larger down to code 0: code 0, out of range, with the residual} -body {
    run $table_low
} -result {0 -0.70 5 1 -0.70 {8 4 2 1 0}}

test search-4.3 {out of range is said in the status} -body {
    dict get [::osabalna::trim::search [list fixture_reader $table_high 0]] status
} -result {out of range}

test search-4.4 {the sign turning between 14 and 15 is in range at code 15} -body {
    run $table_edge15
} -result {15 -0.20 4 0 -0.20 {8 12 14 15}}

test search-4.5 {the sign turning between 0 and 1 is in range at code 0} -body {
    run $table_edge0
} -result {0 0.20 5 0 0.20 {8 4 2 1 0}}

# The reading bound and the choice, over every place the balance can fall.

# Monotonic fixtures with the balance at t = -0.65 .. 15.85 by quarter codes (never halfway
# between two codes, where two codes would tie).
proc ramp {t slope} {
    set table {}
    for {set c 0} {$c < 16} {incr c} {
        lappend table [expr {$slope * ($t - $c)}]
    }
    return $table
}

test search-5.1 {monotonic fixtures: at most 5 readings, no code read twice, the least |imbalance| of all 16 codes} -body {
    set bad {}
    for {set q -3} {$q <= 63} {incr q} {
        set t [expr {$q / 4.0 + 0.1}]
        foreach slope {0.2 0.45 0.9} {
            set table [ramp $t $slope]
            set ::asked {}
            set r [::osabalna::trim::search [list fixture_reader $table 0]]
            set best 0
            for {set c 1} {$c < 16} {incr c} {
                if {abs([lindex $table $c]) < abs([lindex $table $best])} {
                    set best $c
                }
            }
            set oor_expected [expr {$t > 15.0 || $t < 0.0}]
            if {[llength $::asked] > 5 || [llength $::asked] != [dict get $r readings]
                || [llength [lsort -unique $::asked]] != [llength $::asked]
                || [dict get $r code] != $best
                || [dict get $r out_of_range] != $oor_expected} {
                lappend bad [list t $t slope $slope asked $::asked result $r]
            }
        }
    }
    set bad
} -result {}

test search-5.2 {any fixture, even out of order: at most 5 readings, and the code kept is the least |imbalance| read} -body {
    expr {srand(915)}
    set bad {}
    for {set i 0} {$i < 500} {incr i} {
        set table {}
        for {set c 0} {$c < 16} {incr c} {
            lappend table [expr {6.0 * rand() - 3.0}]
        }
        set ::asked {}
        set r [::osabalna::trim::search [list fixture_reader $table 0]]
        set read {}
        foreach pair [dict get $r trace] {
            dict set read [lindex $pair 0] [lindex $pair 1]
        }
        set least [::tcl::mathfunc::min {*}[lmap v [dict values $read] {expr {abs($v)}}]]
        if {[llength $::asked] > 5
            || [llength [lsort -unique $::asked]] != [llength $::asked]
            || ![dict exists $read [dict get $r code]]
            || ([dict get $r out_of_range] == 0 && abs([dict get $r imbalance_db]) != $least)} {
            lappend bad [list table $table asked $::asked result $r]
        }
    }
    set bad
} -result {}

# Every code the search ends at but 0 was read as a trial (the last bit it kept), so the fifth
# reading is taken only when the search ends at code 0.
test search-5.3 {each of the 16 end points of the search: four readings, five at code 0} -body {
    set counts {}
    for {set c 0} {$c < 16} {incr c} {
        set r [::osabalna::trim::search [list fixture_reader [ramp [expr {$c + 0.4}] 0.5] 0]]
        lappend counts [dict get $r code] [dict get $r readings]
    }
    set counts
} -result {0 5 1 4 2 4 3 4 4 4 5 4 6 4 7 4 8 4 9 4 10 4 11 4 12 4 13 4 14 4 15 4}

cleanupTests
