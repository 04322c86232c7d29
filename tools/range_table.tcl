# range table

# Reads a `signoff sim` run of ac, noise and sparam over the range's corners and prints each
# corner's gain, noise figure and S11 (the worst over its code window, with the code), then, for
# each row, the corners from the worst down. A corner without one of the three figures fails the
# table.
#
#   tclsh tools/range_table.tcl RUN_FOLDER

package require Tcl 8.6

namespace eval ::osabalna::range_table {
    # figure, bench, the direction that is worse, limit
    variable rows {
        {gain_915_db ac min 11}
        {nf_915_db noise max 4.5}
        {s11_max_db sparam max -8}
    }
    variable number_re {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

proc ::osabalna::range_table::Fail {msg} {
    return -code error -errorcode {OSABALNA RANGE} "range table: $msg"
}

# one figure and its code from a post script's log
proc ::osabalna::range_table::figure {path name} {
    variable number_re
    if {![file isfile $path] || [catch {open $path r} f]} {
        Fail "cannot read \"$path\""
    }
    set text [read $f]
    close $f
    set value {}
    set code {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp "^${name} = (.*)\$" $line -> v]} {
            if {![regexp $number_re $v]} { Fail "$path: \"$line\" holds no number" }
            if {$value ne ""} { Fail "$path prints $name twice" }
            set value [expr {double($v)}]
        } elseif {[regexp "^${name}_at_code = (.*)\$" $line -> v]} {
            if {![regexp {^[0-9]+$} $v]} { Fail "$path: \"$line\" holds no code" }
            set code $v
        }
    }
    if {$value eq "" || $code eq ""} {
        Fail "$path holds no $name with its code"
    }
    return [list $value $code]
}

# every corner's figures: dict corner -> figure -> {value code}
proc ::osabalna::range_table::collect {run} {
    variable rows
    set spec [file join $run spec]
    set corners {}
    foreach row $rows {
        lassign $row name bench
        foreach d [glob -nocomplain -type d -directory [file join $spec $bench] *] {
            lappend corners [file tail $d]
        }
    }
    set corners [lsort -unique $corners]
    if {[llength $corners] == 0} {
        Fail "no corner under [file join $spec ac]"
    }
    set table [dict create]
    foreach c $corners {
        foreach row $rows {
            lassign $row name bench
            dict set table $c $name [figure [file join $spec $bench $c post.log] $name]
        }
    }
    return $table
}

# the corners from the worst down for one figure
proc ::osabalna::range_table::ranked {table name direction} {
    set pairs {}
    dict for {c figs} $table {
        lappend pairs [list $c [lindex [dict get $figs $name] 0]]
    }
    if {$direction eq "min"} {
        return [lsort -real -increasing -index 1 $pairs]
    }
    return [lsort -real -decreasing -index 1 $pairs]
}

# the printed table
proc ::osabalna::range_table::report {table} {
    variable rows
    set out [list [format "%-20s %12s %5s %12s %5s %12s %5s" corner gain_915_db code nf_915_db code s11_max_db code]]
    dict for {c figs} $table {
        set cols {}
        foreach row $rows {
            lassign [dict get $figs [lindex $row 0]] v code
            lappend cols [format %.4f $v] $code
        }
        lappend out [format "%-20s %12s %5s %12s %5s %12s %5s" $c {*}$cols]
    }
    foreach row $rows {
        lassign $row name bench direction limit
        set items {}
        set misses 0
        foreach p [ranked $table $name $direction] {
            lassign $p c v
            lappend items [format "%s %.4f" $c $v]
            if {($direction eq "min" && $v < $limit) || ($direction eq "max" && $v > $limit)} {
                incr misses
            }
        }
        lappend out "worst $name first: [join $items {, }]"
        lappend out "$name misses its limit ($limit) at $misses of [llength $items] corners"
    }
    return [join $out \n]
}

# run alone
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tools/range_table.tcl RUN_FOLDER"
        exit 2
    }
    if {[catch {::osabalna::range_table::report [::osabalna::range_table::collect [lindex $argv 0]]} msg]} {
        puts stderr $msg
        exit 1
    }
    puts $msg
}
