# trim search tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root trim trim.tcl]
set cases [file join $root tests cases trim]

proc run_file {name} {
    ::osabalna::trim::read_records [file join $::cases $name.rec]
}

set ::asked {}
# one reading of a recorded run; swap exchanges OUTP and OUTN, as crossed tester channels would
proc file_reader {records swap code} {
    lappend ::asked $code
    set record [::osabalna::trim::replay $records $code]
    if {$swap} {
        lassign [regexp -all -inline {\S+} $record] k1 c k2 a k3 b
        set record "code $c outp $b outn $a"
    }
    return $record
}

# one reading of a table of imbalances: OUTN at 11.9 mV, OUTP set by the imbalance, six digits
proc table_reader {table code} {
    lappend ::asked $code
    set outn 0.0119
    set outp [expr {$outn * pow(10.0, [lindex $table $code] / 20.0)}]
    format "code %d outp %.6g outn %.6g" $code $outp $outn
}

# the search on a recorded run: {code imbalance readings out_of_range residual} and the codes read
proc run {name {swap 0}} {
    set ::asked {}
    set r [::osabalna::trim::search [list file_reader [run_file $name] $swap]]
    list [dict get $r code] [format %.2f [dict get $r imbalance_db]] [dict get $r readings] \
         [dict get $r out_of_range] [format %.2f [dict get $r residual]] $::asked
}

# (a) A known imbalance maps to a known code.

test search-1.1 {balance near code 6: the search reads 8, 4, 6, 5 and keeps 6} -body {
    run balance_6
} -result {6 -0.12 4 0 -0.12 {8 4 6 5}}

test search-1.2 {balance near code 11: the search reads 8, 12, 10, 11 and keeps 11} -body {
    run balance_11
} -result {11 0.06 4 0 0.06 {8 12 10 11}}

test search-1.3 {the result dict carries the trace of codes and imbalances read} -body {
    set ::asked {}
    set r [::osabalna::trim::search [list file_reader [run_file balance_6] 0]]
    set out {}
    foreach pair [dict get $r trace] {
        lappend out [lindex $pair 0] [format %.2f [lindex $pair 1]]
    }
    list $out [dict get $r status]
} -result {{8 -0.80 4 0.62 6 -0.12 5 0.24} {in range}}

test search-1.4 {an exact balance at a trial code is kept} -body {
    run exact_4
} -result {4 0.00 4 0 0.00 {8 4 2 3}}

# (b) Swapped channels give the opposite direction of search.

test search-2.1 {swapped channels: the first reading has the opposite sign} -body {
    set a [lindex [dict get [::osabalna::trim::search [list file_reader [run_file balance_6] 0]] trace] 0 1]
    set b [lindex [dict get [::osabalna::trim::search [list file_reader [run_file balance_6] 1]] trace] 0 1]
    list [format %.2f $a] [format %.2f $b]
} -result {-0.80 0.80}

test search-2.2 {swapped channels, balance near 6: the search climbs from 8 instead of falling} -body {
    run balance_6 1
} -result {15 2.74 4 1 2.74 {8 12 14 15}}

test search-2.3 {swapped channels, balance near 11: the search falls from 8 instead of climbing} -body {
    run balance_11 1
} -result {0 -4.10 5 1 -4.10 {8 4 2 1 0}}

test search-2.4 {every decision is the opposite one: the second trial is 12 against 4, and 4 against 12} -body {
    list [lindex [run balance_6 0] end 1] [lindex [run balance_6 1] end 1] \
         [lindex [run balance_11 0] end 1] [lindex [run balance_11 1] end 1]
} -result {4 12 12 4}

# (c) A garbled reading fails, and the error names the record.

# a recorded run as the tester printed it, line k after the header read at code k: these runs
# hold a reading that read_records refuses
proc raw_reader {name code} {
    lappend ::asked $code
    set f [open [file join $::cases $name.rec] r]
    set lines [split [read -nonewline $f] \n]
    close $f
    lindex [lsearch -all -inline -not -regexp $lines {^#}] $code
}

test search-3.1 {a garbled reading stops the search with an error quoting the record} -body {
    set ::asked {}
    list [catch {::osabalna::trim::search [list raw_reader garbled_amplitude]} msg] $msg $::errorCode
} -result {1 {trim: bad tester record "code 4 outp 0.01x outn 0.0119": outp amplitude "0.01x" is not a number} {OSABALNA TRIM RECORD {outp amplitude "0.01x" is not a number}}}

test search-3.2 {no reading is taken after the garbled one} -body {
    set ::asked {}
    catch {::osabalna::trim::search [list raw_reader short_record]}
    lsort -unique $::asked
} -result {4 8}

test search-3.3 {a record of another code than the one asked for fails} -body {
    catch {::osabalna::trim::search [list raw_reader wrong_code]} msg
    set msg
} -result {trim: bad tester record "code 9 outp 0.0123 outn 0.0119": it reads code 9, but code 8 was asked for}

test search-3.4 {an empty reading fails, never a zero} -body {
    catch {::osabalna::trim::search [list raw_reader blank_reading]} msg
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
    run beyond_15
} -result {15 0.90 4 1 0.90 {8 12 14 15}}

test search-4.2 {OUTN larger down to code 0: code 0, out of range, with the residual} -body {
    run below_0
} -result {0 -0.70 5 1 -0.70 {8 4 2 1 0}}

test search-4.3 {out of range is said in the status} -body {
    dict get [::osabalna::trim::search [list file_reader [run_file beyond_15] 0]] status
} -result {out of range}

test search-4.4 {the sign turning between 14 and 15 is in range at code 15} -body {
    run edge_15
} -result {15 -0.20 4 0 -0.20 {8 12 14 15}}

test search-4.5 {the sign turning between 0 and 1 is in range at code 0} -body {
    run edge_0
} -result {0 0.20 5 0 0.20 {8 4 2 1 0}}

# The reading bound and the choice, over every place the balance can fall.

# Monotonic tables with the balance at t = -0.65 .. 15.85 by quarter codes (never halfway
# between two codes, where two codes would tie).
proc ramp {t slope} {
    set table {}
    for {set c 0} {$c < 16} {incr c} {
        lappend table [expr {$slope * ($t - $c)}]
    }
    return $table
}

test search-5.1 {monotonic tables: at most 5 readings, no code read twice, the least |imbalance| of all 16 codes} -body {
    set bad {}
    for {set q -3} {$q <= 63} {incr q} {
        set t [expr {$q / 4.0 + 0.1}]
        foreach slope {0.2 0.45 0.9} {
            set table [ramp $t $slope]
            set ::asked {}
            set r [::osabalna::trim::search [list table_reader $table]]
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

test search-5.2 {any table, even out of order: at most 5 readings, and the code kept is the least |imbalance| read} -body {
    expr {srand(915)}
    set bad {}
    for {set i 0} {$i < 500} {incr i} {
        set table {}
        for {set c 0} {$c < 16} {incr c} {
            lappend table [expr {6.0 * rand() - 3.0}]
        }
        set ::asked {}
        set r [::osabalna::trim::search [list table_reader $table]]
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
        set r [::osabalna::trim::search [list table_reader [ramp [expr {$c + 0.4}] 0.5]]]
        lappend counts [dict get $r code] [dict get $r readings]
    }
    set counts
} -result {0 5 1 4 2 4 3 4 4 4 5 4 6 4 7 4 8 4 9 4 10 4 11 4 12 4 13 4 14 4 15 4}

cleanupTests
