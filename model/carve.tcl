# core carving for the block decks

package require Tcl 8.6

namespace eval ::osabalna::carve {
    # drains and the new nets for what the output stage takes off them
    variable links {outcg fin_p outcs fin_n}
    # the output stage is found from these
    variable outputs {outp outn}
    # nets every block deck needs
    variable expected {rfin outcg outcs gcs src outp outn vdd vss}
}

proc ::osabalna::carve::fail {msg} {
    return -code error -errorcode {OSABALNA MODEL CARVE} "carve: $msg"
}

# logical lines: continuations joined, comments and blanks dropped
proc ::osabalna::carve::logical_lines {text} {
    set out {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $out]} {
                fail "a continuation line comes first: \"$line\""
            }
            lset out end "[lindex $out end] [string range $line 1 end]"
            continue
        }
        lappend out $line
    }
    return $out
}

# every subcircuit of a netlist: name -> {ports lines}
proc ::osabalna::carve::subckts {text} {
    set result [dict create]
    set name ""
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$name ne ""} {
                fail "subcircuit $name holds another .subckt"
            }
            set name [string tolower [lindex $words 1]]
            set ports {}
            foreach w [lrange $words 2 end] {
                if {[string first = $w] >= 0} {
                    fail "subcircuit $name takes parameters, which the carve does not handle"
                }
                lappend ports [string tolower $w]
            }
            set body {}
        } elseif {$first eq ".ends"} {
            if {$name eq ""} {
                fail "an .ends without its .subckt"
            }
            dict set result $name [list $ports $body]
            set name ""
        } elseif {$name ne ""} {
            lappend body $line
        }
    }
    if {$name ne ""} {
        fail "subcircuit $name has no .ends"
    }
    return $result
}

# one device line: {name nodes model params}; model "" for a two-terminal element
proc ::osabalna::carve::device {line} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    set kind [string tolower [string index $name 0]]
    if {[string index $name 0] eq "."} {
        fail "a control line inside a subcircuit: \"$line\""
    }
    set plain {}
    set params {}
    foreach w [lrange $words 1 end] {
        if {[string first = $w] >= 0} {
            lappend params $w
        } else {
            if {[llength $params]} {
                fail "a node after the parameters in \"$line\""
            }
            lappend plain $w
        }
    }
    switch -- $kind {
        x {
            if {[llength $plain] < 2} {
                fail "no nodes or no subcircuit in \"$line\""
            }
            set nodes [lrange $plain 0 end-1]
            set model [lindex $plain end]
            set values {}
        }
        r - c - l {
            if {[llength $plain] < 3} {
                fail "a two-terminal element without its value: \"$line\""
            }
            set nodes [lrange $plain 0 1]
            set model ""
            set values [lrange $plain 2 end]
        }
        default {
            fail "element \"$name\" is of a kind the carve does not handle"
        }
    }
    set low {}
    foreach n $nodes {
        lappend low [string tolower $n]
    }
    list $name $low $model [concat $values $params]
}

proc ::osabalna::carve::device_line {dev} {
    lassign $dev name nodes model rest
    set words [list $name {*}$nodes]
    if {$model ne ""} {
        lappend words $model
    }
    join [concat $words $rest] " "
}

# a subcircuit flattened into its kit devices; inner nets as INSTANCE_NET
proc ::osabalna::carve::flatten {all name {prefix ""} {map {}}} {
    if {![dict exists $all $name]} {
        fail "no subcircuit $name"
    }
    lassign [dict get $all $name] ports body
    set out {}
    foreach line $body {
        set dev [device $line]
        lassign $dev dname nodes model rest
        set mapped {}
        foreach n $nodes {
            if {[dict exists $map $n]} {
                lappend mapped [dict get $map $n]
            } elseif {$n eq "0" || $prefix eq ""} {
                lappend mapped $n
            } else {
                lappend mapped ${prefix}_$n
            }
        }
        set child [string tolower $model]
        if {$model ne "" && [dict exists $all $child]} {
            set cports [lindex [dict get $all $child] 0]
            if {[llength $cports] != [llength $mapped]} {
                fail "$dname connects [llength $mapped] nodes to $child, which has [llength $cports] ports"
            }
            if {[llength $rest]} {
                fail "$dname passes parameters to $child, which the carve does not handle"
            }
            set cmap [dict create]
            foreach p $cports n $mapped {
                dict set cmap $p $n
            }
            set inst [string tolower [expr {$prefix eq "" ? $dname : "${prefix}_$dname"}]]
            lappend out {*}[flatten $all $child $inst $cmap]
        } else {
            if {$prefix ne ""} {
                set dname ${dname}_$prefix
            }
            lappend out [list $dname $mapped $model $rest]
        }
    }
    return $out
}

# the output stage's nets: from the outputs through every device but plain wiring capacitors,
# stopping at the core's other ports and at the drains
proc ::osabalna::carve::output_side {devices ports} {
    variable links
    variable outputs
    set stops [dict create 0 1]
    foreach n $ports {
        if {$n ni $outputs} {
            dict set stops $n 1
        }
    }
    foreach {drain fresh} $links {
        dict set stops $drain 1
    }
    # devices by net, wiring capacitors left out
    set on [dict create]
    foreach dev $devices {
        lassign $dev dname nodes model
        if {$model eq "" && [string tolower [string index $dname 0]] eq "c"} {
            continue
        }
        foreach n [lsort -unique $nodes] {
            dict lappend on $n $nodes
        }
    }
    set side [dict create]
    set queue $outputs
    while {[llength $queue]} {
        set n [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {[dict exists $side $n]} {
            continue
        }
        dict set side $n 1
        if {![dict exists $on $n]} {
            continue
        }
        foreach nodes [dict get $on $n] {
            foreach m $nodes {
                if {![dict exists $stops $m] && ![dict exists $side $m]} {
                    lappend queue $m
                }
            }
        }
    }
    dict keys $side
}

# cut CORE's output stage off its drains; returns {text moved}
#   text: subcircuit NEW with CORE's ports plus the drains and the output stage's new inputs
#   moved: per drain, the devices taken off it
# Every device that joins a drain to the output stage's nets is moved onto the drain's new net,
# whatever lies between the drains and the outputs: coupling capacitors, their feeds, a sink's
# gate, the wiring capacitance between them.
proc ::osabalna::carve::cut {text {core osabalna_core} {new osabalna_core_cut}} {
    variable links
    variable outputs
    variable expected
    set all [subckts $text]
    if {![dict exists $all $core]} {
        fail "the netlist holds no subcircuit $core"
    }
    set ports [lindex [dict get $all $core] 0]
    set devices [flatten $all $core]
    set nets [dict create]
    foreach dev $devices {
        foreach n [lindex $dev 1] {
            dict set nets $n 1
        }
    }
    foreach n $ports {
        dict set nets $n 1
    }
    set missing {}
    foreach n $expected {
        if {![dict exists $nets $n]} {
            lappend missing $n
        }
    }
    if {[llength $missing]} {
        fail "$core has no net [join $missing {, }]: it is not the core the block decks expect"
    }
    foreach {drain fresh} $links {
        if {[dict exists $nets $fresh]} {
            fail "$core already has a net $fresh"
        }
    }

    # the output stage
    set side [dict create]
    foreach n [output_side $devices $ports] {
        dict set side $n 1
    }

    # devices joining a drain to the output stage
    set fresh_of [dict create {*}$links]
    set moved [dict create]
    foreach {drain fresh} $links {
        dict set moved $drain {}
    }
    set kept {}
    foreach dev $devices {
        lassign $dev dname nodes model rest
        set reaches 0
        foreach n $nodes {
            if {[dict exists $side $n]} {
                set reaches 1
            }
        }
        if {$reaches} {
            foreach drain [dict keys $fresh_of] {
                if {$drain in $nodes} {
                    dict lappend moved $drain $dname
                }
            }
            set nodes [lmap n $nodes {expr {[dict exists $fresh_of $n] ? [dict get $fresh_of $n] : $n}}]
        }
        lappend kept [list $dname $nodes $model $rest]
    }
    set devices $kept
    foreach {drain fresh} $links {
        if {![llength [dict get $moved $drain]]} {
            fail "no device of $core joins $drain to the output stage ([join $outputs { and }] and what reaches them)"
        }
    }

    # the drains keep their own devices
    foreach {drain fresh} $links {
        set left 0
        foreach dev $devices {
            if {[lsearch -exact [lindex $dev 1] $drain] >= 0} {
                incr left
            }
        }
        if {!$left} {
            fail "$drain is left with no device after the cut"
        }
    }
    set extra {}
    foreach {drain fresh} $links {
        if {$drain ni $ports} {
            lappend extra $drain
        }
        lappend extra $fresh
    }
    set lines [list "* $core with its output stage cut off the drains" \
        ".subckt $new [join [concat $ports $extra]]"]
    foreach dev $devices {
        lappend lines [device_line $dev]
    }
    lappend lines ".ends $new"
    list [join $lines \n]\n $moved
}
