# project tests

package require Tcl 8.6
package require tcltest 2.5

set root [file dirname [file dirname [file normalize [info script]]]]
set folders {trim/tests layout/tests tools/tests benches/tests model/tests}

# counts of each folder, kept before runAllTests resets them
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::counts [array get numTests]
}

set passed 0
set failed 0
set total 0
foreach folder $folders {
    puts "tests: $folder"
    set ::counts {}
    ::tcltest::configure -testdir [file join $root $folder] -file *.test -singleproc 0 {*}$argv
    set file_errors [::tcltest::runAllTests]
    if {$::counts eq ""} {
        puts stderr "tests: tcltest reported no counts for $folder"
        incr failed
        continue
    }
    array set n $::counts
    incr passed $n(Passed)
    incr failed $n(Failed)
    incr total $n(Total)
    # a file that stopped early is one more failure
    if {$file_errors && $n(Failed) == 0} { incr failed }
}
if {$total == 0} {
    incr failed
    puts stderr "tests: no test ran"
}
# tcltest alone exits 0 whatever happened
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
