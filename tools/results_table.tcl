# results table

source [file join [file dirname [file normalize [info script]]] runs.tcl]

# margin of a worst figure to its limit, as table.md words the limit; negative is a miss
proc ::results::margin {limit worst} {
    if {$worst eq "" || $limit eq "no limit"} { return "" }
    set number {([+-]?[0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)}
    if {[regexp "^at least $number, at most $number\$" $limit -> lo hi]} {
        return [expr {min($worst - $lo, $hi - $worst)}]
    } elseif {[regexp "^at least $number\$" $limit -> lo]} {
        return [expr {$worst - $lo}]
    } elseif {[regexp "^at most $number\$" $limit -> hi]} {
        return [expr {$hi - $worst}]
    }
    fail "unreadable limit: $limit"
}

proc ::results::table {schematic extracted} {
    variable corners
    if {[llength $schematic] != [llength $extracted]} { fail "the two runs list different rows" }
    set out {}
    lappend out "| row | limit | unit | schematic, worst | [join $corners { | }] | samples | extraction, worst | margin | status |"
    lappend out "|---|---|---|---|[string repeat ---| [llength $corners]]---|---|---|---|"
    foreach s $schematic e $extracted {
        if {[dict get $s about] ne [dict get $e about]} { fail "the two runs' rows differ: [dict get $s about]" }
        set name [expr {[dict exists $e name] ? [dict get $e name] : [dict get $e about]}]
        set cells {}
        foreach c $corners {
            lappend cells [expr {[dict exists $e corners $c] ? [fmt [dict get $e corners $c]] : ""}]
        }
        set range ""
        if {[dict exists $e samples]} {
            lassign [span [dict get $e samples]] lo hi
            set range "[fmt $lo] to [fmt $hi] ([llength [dict get $e samples]])"
        }
        set sw [expr {[dict get $s worst] eq "" ? "" : "[fmt [dict get $s worst]] at [dict get $s where]"}]
        set ew [expr {[dict get $e worst] eq "" ? "" : "[fmt [dict get $e worst]] at [dict get $e where]"}]
        set m [margin [dict get $e limit] [dict get $e worst]]
        set m [expr {$m eq "" ? "" : [fmt $m]}]
        lappend out "| $name | [dict get $e limit] | [dict get $e unit] | $sw | [join $cells { | }] | $range | $ew | $m | [dict get $e status] |"
    }
    return [join $out \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/results_table.tcl SCHEMATIC_RUN EXTRACTED_RUN"
        exit 2
    }
    if {[catch {
        puts [::results::table [::results::read_run [lindex $argv 0]] [::results::read_run [lindex $argv 1]]]
    } msg]} {
        puts stderr "results_table: $msg"
        exit 1
    }
}
