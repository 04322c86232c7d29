# range table tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tools range_table.tcl]

# a run folder with post.log files: corner -> {gain code nf code s11 code}
set scratch [file join [temporaryDirectory] range_table_scratch]
proc run_folder {name corners} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    dict for {c v} $corners {
        lassign $v g gc n nc s sc
        foreach {bench text} [list ac "gain_915_db = $g\ngain_915_db_at_code = $gc\nphase_deg = 180" \
                noise "nf_915_db = $n\nnf_915_db_at_code = $nc" sparam "s11_max_db = $s\ns11_max_db_at_code = $sc"] {
            file mkdir [file join $dir spec $bench $c]
            set f [open [file join $dir spec $bench $c post.log] w]
            puts $f $text
            close $f
        }
    }
    return $dir
}
proc table_of {dir} {
    ::osabalna::range_table::report [::osabalna::range_table::collect $dir]
}
proc line_of {text prefix} {
    foreach l [split $text \n] { if {[string match "$prefix*" $l]} { return $l } }
    return ""
}

set two {a_hot {16.5 4 4.6 11 -7.9 12} b_cold {18.0 5 3.1 9 -8.4 5}}

# known answers
test table-1.1 {each row's corners from the worst down, with the misses counted} -body {
    puts "range table: two corners"
    set t [table_of [run_folder two $two]]
    list [line_of $t "worst gain"] [line_of $t "worst nf"] [line_of $t "worst s11"] [line_of $t "nf_915_db misses"]
} -result {{worst gain_915_db first: a_hot 16.5000, b_cold 18.0000} {worst nf_915_db first: a_hot 4.6000, b_cold 3.1000} {worst s11_max_db first: a_hot -7.9000, b_cold -8.4000} {nf_915_db misses its limit (4.5) at 1 of 2 corners}}

test table-1.2 {the codes stand beside their figures} -body {
    regexp -all -inline {\S+} [line_of [table_of [run_folder codes $two]] a_hot]
} -result {a_hot 16.5000 4 4.6000 11 -7.9000 12}

# both orders
test table-2.1 {swapped figures swap the order} -body {
    set t [table_of [run_folder swapped {a_hot {18.0 5 3.1 9 -8.4 5} b_cold {16.5 4 4.6 11 -7.9 12}}]]
    list [line_of $t "worst gain"] [line_of $t "worst nf"] [line_of $t "worst s11"]
} -result {{worst gain_915_db first: b_cold 16.5000, a_hot 18.0000} {worst nf_915_db first: b_cold 4.6000, a_hot 3.1000} {worst s11_max_db first: b_cold -7.9000, a_hot -8.4000}}

# bad input
test table-3.1 {a corner without its noise log fails} -body {
    set dir [run_folder missing $two]
    file delete [file join $dir spec noise b_cold post.log]
    catch {table_of $dir} msg
    string match "range table: cannot read *noise/b_cold/post.log\"" $msg
} -result 1

test table-3.2 {a garbled figure fails} -body {
    set dir [run_folder garbled $two]
    set f [open [file join $dir spec ac a_hot post.log] w]; puts $f "gain_915_db = 16.5dB\ngain_915_db_at_code = 4"; close $f
    catch {table_of $dir} msg
    string match "*holds no number" $msg
} -result 1

test table-3.3 {a figure without its code fails} -body {
    set dir [run_folder nocode $two]
    set f [open [file join $dir spec sparam a_hot post.log] w]; puts $f "s11_max_db = -7.9"; close $f
    catch {table_of $dir} msg
    string match "*holds no s11_max_db with its code" $msg
} -result 1

test table-3.4 {an empty run fails} -body {
    set dir [file join $::scratch empty]
    file mkdir $dir
    catch {table_of $dir} msg
    string match "range table: no corner under *" $msg
} -result 1

file delete -force $scratch
cleanupTests
