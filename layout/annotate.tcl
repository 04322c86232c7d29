# heads and gates on the extraction

# Magic extracts res_generic_po with w and l only, and the MOS model has no gate resistance:
# heads, gate and strap resistances come back from the layout script's own report.
# A head is written as the kit's contact resistance over its contacts, so it follows the
# resistor corner; a number would stand still.

namespace eval ::annotate {
    variable number_re {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    variable mos_re {^sky130_fd_pr__[np]fet_}
}

proc ::annotate::fail {msg} {
    return -code error -errorcode {OSABALNA ANNOTATE} $msg
}

proc ::annotate::read_file {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# head and gate lines of the layout report
proc ::annotate::parse_report {text} {
    variable number_re
    set heads [dict create]
    set gates [dict create]
    set straps [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "head *" $line]} {
            if {![regexp {^head w=(\S+) contacts=(\S+)$} $line -> w n]
                || ![regexp $number_re $w] || ![string is integer -strict $n] || $n < 1} {
                fail "unreadable head line: $line"
            }
            set key [format %.3f $w]
            if {[dict exists $heads $key] && [dict get $heads $key] != $n} {
                fail "two head counts for w=$w: [dict get $heads $key] and $n"
            }
            dict set heads $key $n
        } elseif {[string match "gate *" $line]} {
            if {![regexp {^gate (\S+) ohm=(\S+)$} $line -> net r]
                || ![regexp $number_re $r] || $r <= 0} {
                fail "unreadable gate line: $line"
            }
            if {[dict exists $gates $net]} { fail "two gate lines for $net" }
            dict set gates $net $r
        } elseif {[string match "strap *" $line]} {
            if {![regexp {^strap (\S+) gate=(\S+) ohm=(\S+)$} $line -> net gate r]
                || ![regexp $number_re $r] || $r <= 0} {
                fail "unreadable strap line: $line"
            }
            if {[dict exists $straps $gate]} { fail "two strap lines for gate $gate" }
            dict set straps $gate [list $net $r]
        }
    }
    if {[dict size $heads] == 0} { fail "the layout report has no head line" }
    if {[dict size $gates] == 0} { fail "the layout report has no gate line" }
    return [list $heads $gates $straps]
}

# the value of key=VALUE on a device line
proc ::annotate::param {words key} {
    foreach w $words {
        if {[regexp -nocase "^${key}=(\\S+)\$" $w -> v]} { return $v }
    }
    return ""
}

# the annotated netlist as text
proc ::annotate::annotate {netlist heads gates {straps {}}} {
    variable number_re
    variable mos_re

    # continuation lines joined
    set lines {}
    foreach line [split $netlist \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set out {}
    set used [dict create]
    set strapped [dict create]
    set nheads 0
    set nsub 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]

        # subcircuit bounds
        if {$first eq ".subckt"} { incr nsub }
        if {$first eq ".ends"} {
            dict for {net r} $gates {
                if {[dict exists $used $net]} {
                    lappend out "Rgate_$net $net ${net}_gate $r"
                }
            }
            dict for {gate strap} $straps {
                lassign $strap net r
                if {[dict exists $strapped $gate]} {
                    lappend out "Rstrap_$net ${net}_strap $net $r"
                }
            }
        }
        if {![string match x* $first]} {
            lappend out $line
            continue
        }

        # devices by model: the first word without '='
        set model ""
        set nodes {}
        foreach w [lrange $words 1 end] {
            if {[string first = $w] >= 0} break
            lappend nodes $w
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]

        # poly heads
        if {$model eq "sky130_fd_pr__res_generic_po"} {
            if {[param $words r] ne ""} { fail "a resistor already carries r: $line" }
            set w [param $words w]
            if {![regexp $number_re $w]} { fail "no width on: $line" }
            set key [format %.3f $w]
            if {![dict exists $heads $key]} { fail "no head count for w=$w: $line" }
            lappend out "$line r=\{2*sw_rcp1/[dict get $heads $key]\}"
            incr nheads
            continue
        }

        # source strap, then gate resistance
        if {[regexp $mos_re $model] && [llength $nodes] == 4} {
            set gate [lindex $nodes 1]
            if {[dict exists $straps $gate]} {
                lassign [dict get $straps $gate] net r
                foreach k {1 3} {
                    if {[lindex $words $k] eq $net} {
                        lset words $k ${net}_strap
                        dict incr strapped $gate
                    }
                }
            }
            if {[dict exists $gates $gate]} {
                dict incr used $gate
                lset words 2 ${gate}_gate
            }
            lappend out [join $words " "]
            continue
        }
        lappend out $line
    }

    # every input used
    if {$nsub != 1} { fail "expected one subcircuit in the extraction, found $nsub" }
    if {$nheads == 0} { fail "the extraction holds no res_generic_po" }
    dict for {net r} $gates {
        if {![dict exists $used $net]} { fail "no MOS gate on net $net in the extraction" }
    }
    dict for {gate strap} $straps {
        if {![dict exists $strapped $gate]} {
            fail "no MOS with gate $gate has a terminal on [lindex $strap 0]"
        }
    }
    return [list [join $out \n] $nheads $used $strapped]
}

proc ::annotate::main {argv} {
    if {[llength $argv] != 3} { fail "usage: tclsh layout/annotate.tcl EXTRACTED LAYOUT_REPORT OUTPUT" }
    lassign $argv netlist_path report_path output_path
    puts "annotate: reading $report_path"
    lassign [parse_report [read_file $report_path]] heads gates straps
    puts "annotate: reading $netlist_path"
    lassign [annotate [read_file $netlist_path] $heads $gates $straps] text nheads used strapped
    puts "annotate: $nheads poly heads set"
    dict for {net n} $used {
        puts "annotate: gate resistance [dict get $gates $net] ohm on $net, $n fingers"
    }
    dict for {gate n} $strapped {
        lassign [dict get $straps $gate] net r
        puts "annotate: strap of $r ohm on $net for $n terminals of the MOS on $gate"
    }
    set fh [open $output_path w]
    puts $fh "* generated by layout/annotate.tcl from $netlist_path and $report_path"
    puts $fh $text
    close $fh
    puts "annotate: wrote $output_path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::annotate::main $argv} msg]} {
        puts stderr "annotate: $msg"
        exit 1
    }
}
