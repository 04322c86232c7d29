# all.tcl: runs every trim test file (trim/tests/*.test), each in its own tclsh.
#
#     tclsh trim/tests/all.tcl
#
# Prints tcltest's summary, then one plain line "N passed, N failed", and exits 1 when any test
# failed, any test file could not run to its end, or no test ran at all. tcltest alone exits 0
# whatever happened, so the counts are taken here.

package require Tcl 8.6
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
::tcltest::configure -testdir $here -file *.test -singleproc 0
::tcltest::configure {*}$argv

# The counts are reset once runAllTests has printed them; keep a copy on the way out.
set ::trim_counts {}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::trim_counts [array get numTests]
}

set file_errors [::tcltest::runAllTests]

if {$::trim_counts eq ""} {
    puts "0 passed, 1 failed"
    puts stderr "all.tcl: tcltest reported no counts"
    exit 1
}
array set n $::trim_counts
set failed $n(Failed)
# A test file that stopped early (an error outside a test, a crash) is one more failure.
if {$file_errors && $failed == 0} {
    incr failed
}
if {$n(Total) == 0} {
    incr failed
    puts stderr "all.tcl: no test ran"
}
puts "$n(Passed) passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
