# code window tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tools code_window.tcl]
set case [file join $root tests cases window degen_windows.spice]

# a file with this text, in the system's temporary folder; removed by cleanup
proc text_file {text} {
    set f [file tempfile path code_window.spice]
    puts -nonewline $f $text
    close $f
    lappend ::made $path
    return $path
}
proc drop_files {} {
    foreach p $::made { file delete -- $p }
    set ::made {}
}
set ::made {}

# the error a text raises, with the file's path as FILE
proc window_error {text} {
    set p [text_file $text]
    if {[catch {::osabalna::window::read_table $p} msg]} {
        return [string map [list $p FILE] $msg]
    }
    return "no error: $msg"
}

# known answers
test window-1.1 {each pairing of the case reads its own window} -body {
    puts "code window: the five pairings of the case"
    lmap pair {{tt typ} {ss high} {ss low} {ff low} {ff high}} {
        ::osabalna::window::lookup $case {*}$pair
    }
} -result {{3 6} {2 7} {9 13} {4 9} {0 4}}

test window-1.2 {a window of one code} -body {
    ::osabalna::window::lookup [text_file "* code window: ff high 11 to 11\n"] ff high
} -cleanup drop_files -result {11 11}

test window-1.3 {the corner's environment picks the pairing} -body {
    puts "code window: from signoff's environment"
    set saved [array get ::env SIGNOFF_*]
    array set ::env {SIGNOFF_PROCESS ss SIGNOFF_RES low SIGNOFF_CAP low}
    set w [::osabalna::window::corner_window $case]
    array set ::env {SIGNOFF_PROCESS ff SIGNOFF_RES high SIGNOFF_CAP high}
    list $w [::osabalna::window::corner_window $case]
} -cleanup {
    foreach n {SIGNOFF_PROCESS SIGNOFF_RES SIGNOFF_CAP} { unset -nocomplain ::env($n) }
    array set ::env $saved
} -result {{9 13} {0 4}}

# bad input
test window-2.1 {a pairing the file does not state is an error} -body {
    catch {::osabalna::window::lookup $case tt high} msg
    string map [list $case FILE] $msg
} -result {code window: FILE states no window for process tt with high passives}

test window-2.2 {a garbled line is an error naming it} -body {
    window_error "* code window: ss low nine to 13\n"
} -cleanup drop_files -result {code window: FILE line 1: "* code window: ss low nine to 13" is not "* code window: PROCESS PASSIVES LOW to HIGH"}

test window-2.3 {a window that runs downward is an error} -body {
    window_error "* code window: ss low 13 to 9\n"
} -cleanup drop_files -result {code window: FILE line 1: "* code window: ss low 13 to 9" runs from 13 down to 9}

test window-2.4 {a code out of 0..15 is an error} -body {
    window_error "* code window: ff low 4 to 16\n"
} -cleanup drop_files -result {code window: FILE line 1: "* code window: ff low 4 to 16" has a code out of 0..15}

test window-2.5 {an unknown process or passives is an error} -body {
    list [window_error "* code window: slow low 4 to 6\n"] [window_error "* code window: ss nom 4 to 6\n"]
} -cleanup drop_files -result {{code window: FILE line 1: "* code window: slow low 4 to 6" names process "slow", not one of tt ss ff sf fs} {code window: FILE line 1: "* code window: ss nom 4 to 6" names passives "nom", not one of typ low high}}

test window-2.6 {a pairing stated twice is an error} -body {
    window_error "* code window: tt typ 3 to 6\n* code window: tt typ 3 to 7\n"
} -cleanup drop_files -result {code window: FILE line 2: "* code window: tt typ 3 to 7" states tt typ a second time}

test window-2.7 {a file without windows is an error} -body {
    window_error "* c_nom = 4\n"
} -cleanup drop_files -result {code window: FILE states no "* code window:" line}

test window-2.8 {a missing file is an error} -body {
    catch {::osabalna::window::read_table /nonexistent/lna_degen.spice} msg
    set msg
} -result {code window: "/nonexistent/lna_degen.spice" is not a readable file}

test window-2.9 {split passives or a missing variable are errors} -body {
    set saved [array get ::env SIGNOFF_*]
    array set ::env {SIGNOFF_PROCESS ss SIGNOFF_RES low SIGNOFF_CAP high}
    catch {::osabalna::window::corner_window $case} m1
    unset ::env(SIGNOFF_CAP)
    catch {::osabalna::window::corner_window $case} m2
    list $m1 $m2
} -cleanup {
    foreach n {SIGNOFF_PROCESS SIGNOFF_RES SIGNOFF_CAP} { unset -nocomplain ::env($n) }
    array set ::env $saved
} -result {{code window: resistors at low and capacitors at high: no window pairs them} {code window: environment variable SIGNOFF_CAP is not set}}

# the project's own file
test window-3.1 {lna_degen states a window for every pairing the corners and crossings use} -body {
    set t [::osabalna::window::read_table [file join $root spice lna_degen.spice]]
    lsort [dict keys $t]
} -result {{ff high} {ff low} {ss high} {ss low} {tt typ}}

cleanupTests
