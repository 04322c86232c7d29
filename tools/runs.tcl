# signoff run folders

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
    set samples {}
    set values {}
    set netlists {}
    set places {}
    foreach line [lrange $lines 1 end] {
        set f [split $line ,]
        if {[llength $f] != 5 || ![number [lindex $f 2]]} { fail "unreadable line in values.csv: $line" }
        lassign $f row where value unit netlist
        if {$row ni $order} { lappend order $row }
        dict lappend places $row [list $where $value]
        if {[regexp {^(\S+) sample \d+$} $where -> corner]} {
            dict lappend samples $row $value
        } elseif {$where in $corners} {
            dict set values $row $where $value
        } else {
            fail "unknown place '$where' in values.csv: $line"
        }
        if {![dict exists $netlists $row] || $netlist ni [dict get $netlists $row]} {
            dict lappend netlists $row $netlist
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
            dict set row netlists [dict get $netlists $name]
            dict set row places [dict get $places $name]
            if {[dict exists $values $name]} { dict set row corners [dict get $values $name] }
            if {[dict exists $samples $name]} { dict set row samples [dict get $samples $name] }
        }
        lappend rows $row
    }
    if {$i != [llength $order]} { fail "values.csv has rows that table.md does not list" }
    return $rows
}

# name = value lines of a log: every one, or only the keys asked for
proc ::results::log_figures {path {keys {}}} {
    set figures {}
    foreach line [split [read_text $path] \n] {
        if {![regexp {^([A-Za-z][A-Za-z0-9_]*) = (.*)$} [string trim $line] -> key value]} continue
        if {[llength $keys] && $key ni $keys} continue
        if {![number $value]} { fail "unreadable figure in $path: $line" }
        if {[dict exists $figures $key] && [dict get $figures $key] != $value} {
            fail "$path prints $key twice, as [dict get $figures $key] and $value"
        }
        dict set figures $key $value
    }
    foreach key $keys {
        if {![dict exists $figures $key]} { fail "no $key in $path" }
    }
    return $figures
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
