# results table

namespace eval ::results {
    variable corners {tt ss_hot ss_cold ff_cold ff_hot}
}

proc ::results::fail {msg} {
    return -code error -errorcode {OSABALNA RESULTS} $msg
}

proc ::results::read_text {path} {
    if {![file readable $path]} { fail "no $path" }
    set fh [open $path]
    set text [string trim [read $fh]]
    close $fh
    return $text
}

proc ::results::number {text} {
    return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]
}

# one run: a list of rows, each a dict
proc ::results::read_run {dir} {
    variable corners

    # values.csv: row,where,value,unit,netlist
    set lines [split [read_text [file join $dir spec values.csv]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "unexpected header in [file join $dir spec values.csv]"
    }
    set order {}
    foreach line [lrange $lines 1 end] {
        set f [split $line ,]
        if {[llength $f] != 5 || ![number [lindex $f 2]]} { fail "unreadable line in values.csv: $line" }
        lassign $f row where value unit netlist
        if {$row ni $order} { lappend order $row }
        if {[regexp {^(\S+) sample \d+$} $where -> corner]} {
            dict lappend samples $row $value
        } elseif {$where in $corners} {
            dict set values $row $where $value
        } else {
            fail "unknown place '$where' in values.csv: $line"
        }
    }

    # table.md: | about | limit | worst | unit | where | least | greatest | status |
    set tlines [split [read_text [file join $dir spec table.md]] \n]
    if {[llength $tlines] < 3} { fail "no rows in [file join $dir spec table.md]" }
    set rows {}
    set i 0
    foreach line [lrange $tlines 2 end] {
        set cells [lmap c [lrange [split $line |] 1 end-1] {string trim $c}]
        if {[llength $cells] != 8} { fail "unreadable line in table.md: $line" }
        lassign $cells about limit worst unit where least greatest status
        set row [dict create about $about limit $limit unit $unit status $status worst "" where ""]
        if {![string match "not measured*" $status]} {

            # table.md lists every row, values.csv the measured ones, in the same order
            set name [lindex $order $i]
            incr i
            if {$name eq ""} { fail "table.md has more measured rows than values.csv" }
            set all [concat [expr {[dict exists $samples $name] ? [dict get $samples $name] : {}}] \
                [expr {[dict exists $values $name] ? [dict values [dict get $values $name]] : {}}]]
            # table.md rounds its worst: the worst is the value of values.csv it pairs with
            if {![number $worst]} { fail "unreadable worst in table.md: $line" }
            set paired [lmap v $all {expr {abs($v - $worst) <= 1e-3 * abs($worst) + 1e-9 ? [list [expr {abs($v - $worst)}] $v] : [continue]}}]
            if {![llength $paired]} {
                fail "table.md's row '$about' does not pair with values.csv's $name"
            }
            dict set row name $name
            dict set row worst [lindex [lsort -real -index 0 $paired] 0 1]
            dict set row where $where
            if {[dict exists $values $name]} { dict set row corners [dict get $values $name] }
            if {[dict exists $samples $name]} { dict set row samples [dict get $samples $name] }
        }
        lappend rows $row
    }
    if {$i != [llength $order]} { fail "values.csv has rows that table.md does not list" }
    return $rows
}

proc ::results::fmt {v} {
    if {$v eq ""} { return "" }
    return [format %.4g $v]
}

# least and greatest of a list, whatever its order
proc ::results::span {values} {
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

proc ::results::table {schematic extracted} {
    variable corners
    if {[llength $schematic] != [llength $extracted]} { fail "the two runs list different rows" }
    set out {}
    lappend out "| row | limit | unit | schematic, worst | [join $corners { | }] | samples | extraction, worst | status |"
    lappend out "|---|---|---|---|[string repeat ---| [llength $corners]]---|---|---|"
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
        lappend out "| $name | [dict get $e limit] | [dict get $e unit] | $sw | [join $cells { | }] | $range | $ew | [dict get $e status] |"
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
