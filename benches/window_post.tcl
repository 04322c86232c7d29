# worst over the code window

# A bench deck runs every trim code and prints each figure once a code, as "NAME_cCODE = value".
# This post script reads the corner's code window from lna_degen and prints, for each figure it is
# given as NAME:DIRECTION, the worst value over the window as "NAME = value" and its code as
# "NAME_at_code = C". DIRECTION is min (the least is worst), max (the greatest) or abs (the
# largest magnitude). Every other figure of the run is printed at the first figure's worst code.
#
#   tclsh benches/window_post.tcl [FOLDER LOW HIGH] gain_915_db:min load_vov_mv:min tau_diff_ps:abs
#
# The deck's own output is its run.log in $SIGNOFF_DIR. A folder and a window given by hand
# stand in for that folder and the corner's window.

package require Tcl 8.6

set ::window_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::window_root tools code_window.tcl]

namespace eval ::osabalna::worst {
    variable number_re {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

proc ::osabalna::worst::Fail {msg} {
    return -code error -errorcode {OSABALNA WORST} "window post: $msg"
}

# every "NAME_cCODE = value" line, as a dict NAME -> CODE -> value
proc ::osabalna::worst::coded {text} {
    variable number_re
    set figures [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp {^([A-Za-z][A-Za-z0-9_]*)_c([0-9]+)\s*=\s*(.*)$} $line -> name code value]} {
            continue
        }
        scan $code %d code
        if {$code > 15} {
            Fail "\"$line\" names code $code, out of 0..15"
        }
        if {![regexp $number_re $value]} {
            Fail "\"$line\" holds no number"
        }
        if {[dict exists $figures $name $code]} {
            Fail "$name is printed twice at code $code"
        }
        dict set figures $name $code [expr {double($value)}]
    }
    return $figures
}

# the worst value of one figure over codes lo to hi, as {code value}; the lower code on a tie
proc ::osabalna::worst::pick {figures name direction lo hi} {
    if {$direction ni {min max abs}} {
        Fail "direction \"$direction\" of $name is not min, max or abs"
    }
    if {![dict exists $figures $name]} {
        Fail "the run printed no $name at any code"
    }
    set best {}
    for {set c $lo} {$c <= $hi} {incr c} {
        if {![dict exists $figures $name $c]} {
            Fail "the run printed no $name at code $c, inside the window $lo to $hi"
        }
        set v [dict get $figures $name $c]
        set key [switch -- $direction {
            min { expr {-$v} }
            max { expr {$v} }
            abs { expr {abs($v)} }
        }]
        if {$best eq "" || $key > [lindex $best 2]} {
            set best [list $c $v $key]
        }
    }
    return [lrange $best 0 1]
}

# the lines to print for a run's text, a window and the figures asked for
proc ::osabalna::worst::report {text lo hi specs} {
    if {[llength $specs] == 0} {
        Fail "no figure asked for"
    }
    set figures [coded $text]
    set lines [list "window_low = $lo" "window_high = $hi"]
    set asked {}
    set first {}
    foreach spec $specs {
        if {![regexp {^([A-Za-z][A-Za-z0-9_]*):([a-z]+)$} $spec -> name direction]} {
            Fail "\"$spec\" is not NAME:DIRECTION"
        }
        lassign [pick $figures $name $direction $lo $hi] code value
        lappend lines "$name = $value" "${name}_at_code = $code"
        lappend asked $name
        if {$first eq ""} {
            set first $code
        }
    }
    foreach name [lsort [dict keys $figures]] {
        if {$name in $asked} {
            continue
        }
        if {[dict exists $figures $name $first]} {
            lappend lines "$name = [dict get $figures $name $first]"
        }
    }
    return $lines
}

# a file's text
proc ::osabalna::worst::slurp {path} {
    if {![file isfile $path] || [catch {open $path r} f]} {
        Fail "cannot read \"$path\""
    }
    set text [read $f]
    close $f
    return $text
}

# run alone
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set specs $argv
    set dir ""
    if {[llength $specs] >= 3 && ![string match *:* [lindex $specs 0]]} {
        lassign $specs dir lo hi
        set specs [lrange $specs 3 end]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        puts stderr "window post: no SIGNOFF_DIR, and no folder and window given"
        exit 2
    }
    if {[catch {
        if {![info exists lo]} {
            lassign [::osabalna::window::corner_window [file join $::window_root spice lna_degen.spice]] lo hi
        }
        foreach v [list $lo $hi] {
            if {![regexp {^[0-9]+$} $v]} { ::osabalna::worst::Fail "window \"$lo $hi\" is not two codes" }
        }
        set text [::osabalna::worst::slurp [file join $dir run.log]]
        set lines [::osabalna::worst::report $text $lo $hi $specs]
    } msg]} {
        puts stderr $msg
        exit 1
    }
    puts [join $lines \n]
}
