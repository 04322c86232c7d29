# resistance on the extraction

# Magic extracts res_generic_po with w and l only, the MOS model has no gate resistance, and a
# capacitance-only extraction sees no wire: heads, gates, straps and every series piece of the
# RF nets and the supply's taps come back from the layout script's own report.
# A head is written as the kit's contact resistance over its contacts, so it follows the
# resistor corner; a number would stand still.

namespace eval ::annotate {
    variable number_re {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    variable mos_re {^sky130_fd_pr__[np]fet_}
    variable mim_model sky130_fd_pr__cap_mim_m3_1
    # every series piece of the RF nets and of the supply's mA paths
    variable required_ports {rfin}
    variable required_series {rfin:cg rfin:rsrc rfin:cc outcg:cf outcs:cf outcg:cx outcs:cx outp:sink outn:sink
        vdd:rcg vdd:rcs vss:array}
    # the RF devices' gates: the CS, the CG and the CG's cascode, whose gate is vdd itself
    variable required_gates {gcs vgcg vdd}
    # met4 over met3 in aF/um^2, the tech file's defaultoverlap of the ngspice style, which
    # Magic also counts inside a MIM whose model holds that capacitance already
    variable mim_overlap_af 84.03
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
    variable required_ports
    variable required_series
    variable required_gates
    set heads [dict create]
    set gates [dict create]
    set straps [dict create]
    set ports [dict create]
    set series [dict create]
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
        } elseif {[string match "port *" $line]} {
            if {![regexp {^port (\S+) ohm=(\S+)$} $line -> net r]
                || ![regexp $number_re $r] || $r <= 0} {
                fail "unreadable port line: $line"
            }
            if {[dict exists $ports $net]} { fail "two port lines for $net" }
            dict set ports $net $r
        } elseif {[string match "series *" $line]} {
            set model ""
            set node ""
            if {[regexp {^series (\S+) (\w+) to=(\S+) model=(\S+)( node=(\S+))? ohm=(\S+)$} $line \
                    -> net tag what model - node r]} {
                set kind to
            } elseif {[regexp {^series (\S+) (\w+) gate=(\S+) ohm=(\S+)$} $line -> net tag what r]} {
                set kind gate
            } else {
                fail "unreadable series line: $line"
            }
            if {![regexp $number_re $r] || $r <= 0} { fail "unreadable series line: $line" }
            if {[dict exists $series $net:$tag]} { fail "two series lines for $net $tag" }
            if {$node eq ""} { set node ${net}_$tag }
            dict set series $net:$tag [list $net $tag $kind [split $what ,] $r $model $node]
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
    foreach net $required_ports {
        if {![dict exists $ports $net]} { fail "the layout report has no port line for $net" }
    }
    foreach key $required_series {
        if {![dict exists $series $key]} { fail "the layout report has no series line for [split $key :]" }
    }
    if {[dict size $gates] == 0} { fail "the layout report has no gate line" }
    foreach net $required_gates {
        if {![dict exists $gates $net]} { fail "the layout report has no gate line for $net" }
    }
    return [list $heads $gates $straps $ports $series]
}

# the value of key=VALUE on a device line
proc ::annotate::param {words key} {
    foreach w $words {
        if {[regexp -nocase "^${key}=(\\S+)\$" $w -> v]} { return $v }
    }
    return ""
}

# the annotated netlist as text
proc ::annotate::annotate {netlist heads gates {straps {}} {ports {}} {series {}}} {
    variable number_re
    variable mos_re
    variable mim_model
    variable mim_overlap_af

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
    set moved [dict create]
    set ported [dict create]
    set mim_area [dict create]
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
            dict for {net r} $ports {
                lappend out "Rport_$net $net ${net}_in $r"
            }
            dict for {key piece} $series {
                lassign $piece net tag kind what r model node
                set from [expr {[dict exists $ports $net] ? "${net}_in" : $net}]
                lappend out "Rseries_${net}_$tag $from $node $r"
            }
        }
        if {![string match x* $first]} {
            lappend out $line
            continue
        }

        # devices by model: the first word without '='
        set nodes {}
        foreach w [lrange $words 1 end] {
            if {[string first = $w] >= 0} break
            lappend nodes $w
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set mos [expr {[regexp $mos_re $model] && [llength $nodes] == 4}]

        # series pieces: a two-terminal device between two nets, or a MOS by its gate
        dict for {key piece} $series {
            lassign $piece net tag kind what r piece_model node
            if {$kind eq "to" && $model eq $piece_model && [llength $nodes] == 2
                    && [lsort $nodes] eq [lsort [list $net $what]]} {
                set k [expr {[lindex $nodes 0] eq $net ? 1 : 2}]
                lset words $k $node
                dict incr moved $key
            } elseif {$kind eq "gate" && $mos && [lindex $nodes 1] in $what} {
                foreach k {1 3} {
                    if {[lindex $words $k] eq $net} {
                        lset words $k $node
                        dict incr moved $key
                    }
                }
            }
        }

        # port straps: every device terminal left on the port's net moves inside it
        for {set k 1} {$k <= [llength $nodes]} {incr k} {
            if {[dict exists $ports [lindex $words $k]]} {
                dict incr ported [lindex $words $k]
                lset words $k [lindex $words $k]_in
            }
        }

        # MIM areas by their plate nets, as extracted
        if {$model eq $mim_model} {
            set w [param $words w]
            set l [param $words l]
            if {[llength $nodes] != 2 || ![regexp $number_re $w] || ![regexp $number_re $l]} {
                fail "unreadable MIM: $line"
            }
            set m [param $words m]
            if {$m eq ""} { set m 1 }
            set pair [lsort $nodes]
            set area [expr {[dict exists $mim_area $pair] ? [dict get $mim_area $pair] : 0.0}]
            dict set mim_area $pair [expr {$area + $w * $l * $m}]
        }

        # poly heads
        if {$model eq "sky130_fd_pr__res_generic_po"} {
            if {[param $words r] ne ""} { fail "a resistor already carries r: $line" }
            set w [param $words w]
            if {![regexp $number_re $w]} { fail "no width on: $line" }
            set key [format %.3f $w]
            if {![dict exists $heads $key]} { fail "no head count for w=$w: $line" }
            lappend out "[join $words " "] r=\{2*sw_rcp1/[dict get $heads $key]\}"
            incr nheads
            continue
        }

        # source strap, then gate resistance
        if {$mos} {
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
        }
        lappend out [join $words " "]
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
    dict for {net r} $ports {
        set behind [dict exists $ported $net]
        dict for {key n} $moved {
            if {[lindex [dict get $series $key] 0] eq $net} { set behind 1 }
        }
        if {!$behind} { fail "no device terminal on port net $net" }
    }
    dict for {key piece} $series {
        if {![dict exists $moved $key]} {
            lassign $piece net tag kind what
            fail "no device for the series piece $net $tag ($kind=[join $what ,])"
        }
    }

    # MIM overlap out of the lumped capacitance between each MIM's plates
    set out [take_out_overlap $out $mim_area]
    return [list [join $out \n] $nheads $used $strapped $moved $ported $mim_area]
}

# Magic's lumped capacitance between two MIM plate nets, less the overlap it counted
proc ::annotate::take_out_overlap {lines mim_area} {
    variable number_re
    variable mim_overlap_af
    set found [dict create]
    set out {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase c* [lindex $words 0]] && [llength $words] == 4
            && [dict exists $mim_area [lsort [lrange $words 1 2]]]} {
            set pair [lsort [lrange $words 1 2]]
            set c [lindex $words 3]
            if {![regexp $number_re $c]} { fail "unreadable capacitance: $line" }
            if {[dict exists $found $pair]} { fail "two lumped capacitors between [join $pair { and }]" }
            set left [expr {$c - $mim_overlap_af * 1e-18 * [dict get $mim_area $pair]}]
            if {$left <= 0} { fail "the MIM overlap exceeds the capacitance on: $line" }
            dict set found $pair $c
            lset words 3 [format %.6g $left]
            set line "[join $words " "]"
        }
        lappend out $line
    }
    dict for {pair area} $mim_area {
        if {![dict exists $found $pair]} {
            fail "no lumped capacitor between [join $pair { and }] to take the MIM overlap from"
        }
    }
    return $out
}

proc ::annotate::main {argv} {
    variable mim_overlap_af
    if {[llength $argv] != 3} { fail "usage: tclsh layout/annotate.tcl EXTRACTED LAYOUT_REPORT OUTPUT" }
    lassign $argv netlist_path report_path output_path
    puts "annotate: reading $report_path"
    lassign [parse_report [read_file $report_path]] heads gates straps ports series
    puts "annotate: reading $netlist_path"
    lassign [annotate [read_file $netlist_path] $heads $gates $straps $ports $series] \
        text nheads used strapped moved ported mim_area
    puts "annotate: $nheads poly heads set"
    dict for {net n} $used {
        puts "annotate: gate resistance [dict get $gates $net] ohm on $net, $n fingers"
    }
    dict for {gate n} $strapped {
        lassign [dict get $straps $gate] net r
        puts "annotate: strap of $r ohm on $net for $n terminals of the MOS on $gate"
    }
    dict for {net r} $ports {
        set n [expr {[dict exists $ported $net] ? [dict get $ported $net] : 0}]
        puts "annotate: port strap of $r ohm on $net, $n terminals on it and its series pieces behind it"
    }
    dict for {key n} $moved {
        lassign [dict get $series $key] net tag kind what r
        puts "annotate: series $r ohm on $net for $n terminals ($kind=[join $what ,])"
    }
    dict for {pair area} $mim_area {
        puts [format "annotate: MIM overlap of %.1f fF out between %s" \
            [expr {$mim_overlap_af * 1e-3 * $area}] [join $pair " and "]]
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
