# trim code windows

# lna_degen states, in a comment table, the codes the trim search chooses for each pairing of
# process and passives:
#
#   * code window: ss high 2 to 7
#
# The benches judge gain, noise and S11 over their corner's window, and the trim bench holds its
# chosen code inside it. Run alone, `tclsh tools/code_window.tcl FILE PROCESS PASSIVES` prints
# "window_low = L" and "window_high = H".

package require Tcl 8.6

namespace eval ::osabalna::window {
    variable codes 16
    variable processes {tt ss ff sf fs}
    variable passives {typ low high}
}

proc ::osabalna::window::Fail {msg} {
    return -code error -errorcode {OSABALNA WINDOW} "code window: $msg"
}

# every window a file states, as a dict "PROCESS PASSIVES" -> {low high}
proc ::osabalna::window::read_table {path} {
    variable codes
    variable processes
    variable passives
    if {![file isfile $path] || [catch {open $path r} f]} {
        Fail "\"$path\" is not a readable file"
    }
    set text [read $f]
    close $f
    set table [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        if {![regexp {^\*\s*code window\s*:} $line]} {
            continue
        }
        set where "$path line $n: \"[string trim $line]\""
        if {![regexp {^\*\s*code window\s*:\s*(\S+)\s+(\S+)\s+([0-9]+)\s+to\s+([0-9]+)\s*$} $line -> p r lo hi]} {
            Fail "$where is not \"* code window: PROCESS PASSIVES LOW to HIGH\""
        }
        if {$p ni $processes} {
            Fail "$where names process \"$p\", not one of $processes"
        }
        if {$r ni $passives} {
            Fail "$where names passives \"$r\", not one of $passives"
        }
        if {[string length $lo] > 2 || [string length $hi] > 2} {
            Fail "$where has a code out of 0..[expr {$codes - 1}]"
        }
        scan $lo %d lo
        scan $hi %d hi
        if {$hi >= $codes} {
            Fail "$where has a code out of 0..[expr {$codes - 1}]"
        }
        if {$lo > $hi} {
            Fail "$where runs from $lo down to $hi"
        }
        if {[dict exists $table "$p $r"]} {
            Fail "$where states $p $r a second time"
        }
        dict set table "$p $r" [list $lo $hi]
    }
    if {[dict size $table] == 0} {
        Fail "$path states no \"* code window:\" line"
    }
    return $table
}

# the window of one pairing
proc ::osabalna::window::lookup {path process passives} {
    set table [read_table $path]
    if {![dict exists $table "$process $passives"]} {
        Fail "$path states no window for process $process with $passives passives"
    }
    return [dict get $table "$process $passives"]
}

# the window of the corner signoff runs, from its environment
# The kit moves resistors and capacitors together: a corner that splits them has no window.
proc ::osabalna::window::corner_window {path} {
    foreach v {SIGNOFF_PROCESS SIGNOFF_RES SIGNOFF_CAP} {
        if {![info exists ::env($v)] || $::env($v) eq ""} {
            Fail "environment variable $v is not set"
        }
    }
    if {$::env(SIGNOFF_RES) ne $::env(SIGNOFF_CAP)} {
        Fail "resistors at $::env(SIGNOFF_RES) and capacitors at $::env(SIGNOFF_CAP): no window pairs them"
    }
    return [lookup $path $::env(SIGNOFF_PROCESS) $::env(SIGNOFF_RES)]
}

# run alone
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tools/code_window.tcl FILE PROCESS PASSIVES"
        exit 2
    }
    if {[catch {::osabalna::window::lookup {*}$argv} w]} {
        puts stderr $w
        exit 1
    }
    puts "window_low = [lindex $w 0]"
    puts "window_high = [lindex $w 1]"
}
