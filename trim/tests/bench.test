# trim bench tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set bench [file join $root trim bench.tcl]

# Run the bench with exactly these SIGNOFF_* variables; returns {exit-status last-line}.
proc run_bench {vars} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $vars
    set status 0
    if {[catch {exec tclsh $::bench 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : $ec}]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    list $status [lindex [split [string trimright $out \n] \n] end]
}

set good [list SIGNOFF_DIR [file dirname $bench] SIGNOFF_CORNER tt SIGNOFF_HEADER $bench \
    SIGNOFF_NETLIST $bench SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27]

test bench-1.1 {no environment: exit 1, naming the variable} -body {
    run_bench {}
} -result {1 {trim bench error: environment variable SIGNOFF_DIR is not set}}

test bench-1.2 {a header that does not exist} -body {
    run_bench [dict replace $good SIGNOFF_HEADER /nonexistent/header.spice]
} -result {1 {trim bench error: SIGNOFF_HEADER names "/nonexistent/header.spice", which is not a readable file}}

test bench-1.3 {a supply that is not a number} -body {
    run_bench [dict replace $good SIGNOFF_VDD 1.8V]
} -result {1 {trim bench error: environment variable SIGNOFF_VDD = "1.8V" is not a number}}

test bench-1.4 {a missing temperature} -body {
    run_bench [dict remove $good SIGNOFF_TEMP]
} -result {1 {trim bench error: environment variable SIGNOFF_TEMP is not set}}

test bench-1.5 {a work folder that does not exist} -body {
    run_bench [dict replace $good SIGNOFF_DIR /nonexistent/dir]
} -result {1 {trim bench error: SIGNOFF_DIR "/nonexistent/dir" is not a folder}}

test bench-1.6 {a corner without its passives has no code window} -body {
    set dir [file join [temporaryDirectory] trim_bench_window]
    file mkdir $dir
    set r [run_bench [dict replace $good SIGNOFF_DIR $dir SIGNOFF_PROCESS ss SIGNOFF_CAP low]]
    file delete -force $dir
    set r
} -result {1 {trim bench error: code window: environment variable SIGNOFF_RES is not set}}

test bench-1.7 {a pairing lna_degen states no window for} -body {
    set dir [file join [temporaryDirectory] trim_bench_window]
    file mkdir $dir
    set r [run_bench [dict replace $good SIGNOFF_DIR $dir SIGNOFF_PROCESS sf SIGNOFF_RES low SIGNOFF_CAP low]]
    file delete -force $dir
    regsub { [^ ]*lna_degen.spice } $r { FILE } r
    set r
} -result {1 {trim bench error: code window: FILE states no window for process sf with low passives}}

cleanupTests
