# datasheet figure table

source [file join [file dirname [file normalize [info script]]] runs.tcl]

namespace eval ::figures {
}

# a configuration's rows, its included files' first, as signoff lists them
proc ::figures::config_rows {root path} {
    set text [::results::read_text [file join $root $path]]
    set includes {}
    set own {}
    set row {}
    set top 1
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue

        # table headers
        if {[string index $line 0] eq "\["} {
            if {[dict size $row]} { lappend own $row }
            set row {}
            set top 0
            if {$line eq {[[spec]]}} { set row [dict create name "" figure "" about ""] }
            continue
        }

        # includes
        if {$top && [regexp {^include\s*=\s*(.*)$} $line -> list]} {
            set found [regexp -all -inline {"[^"]*"} $list]
            if {![llength $found]} { ::results::fail "$path line $n: unreadable include" }
            foreach quoted $found { lappend includes [string range $quoted 1 end-1] }
            continue
        }

        # a row's keys
        if {[dict size $row] && [regexp {^(name|figure|about)\s*=\s*(.*)$} $line -> key value]} {
            if {![regexp {^"([^"]*)"\s*(#.*)?$} $value -> value]} {
                ::results::fail "$path line $n: unreadable $key"
            }
            dict set row $key $value
        }
    }
    if {[dict size $row]} { lappend own $row }

    set rows {}
    foreach inc $includes { lappend rows {*}[config_rows $root $inc] }
    foreach r $own {
        if {[dict get $r name] eq "" || ![regexp {^[A-Za-z0-9_]+\.[A-Za-z0-9_]+$} [dict get $r figure]]} {
            ::results::fail "$path: a \[\[spec\]\] without a name or a BENCH.FIGURE figure"
        }
        lappend rows $r
    }
    return $rows
}

# each configuration row with the run's row for it
proc ::figures::match {config run} {
    set used {}
    set out {}
    foreach c $config {
        set name [dict get $c name]
        set hit -1
        set i 0
        foreach r $run {
            if {$i ni $used} {
                if {[dict exists $r name] && [dict get $r name] eq $name} { set hit $i; break }
                if {![dict exists $r name] && [dict get $r about] eq [dict get $c about]} { set hit $i; break }
            }
            incr i
        }
        if {$hit < 0} { ::results::fail "the run has no row $name" }
        lappend used $hit
        lappend out [dict merge [lindex $run $hit] [dict create name $name figure [dict get $c figure]]]
    }
    set i 0
    foreach r $run {
        if {$i ni $used} { ::results::fail "the run's row '[dict get $r about]' is not in the configuration" }
        incr i
    }
    return $out
}

# model, schematic or extracted layout, from the bench and the run's own cell files
proc ::figures::source {dir row} {
    set bench [lindex [split [dict get $row figure] .] 0]
    if {$bench eq "model"} { return "model" }
    if {![dict exists $row netlists]} { return "" }
    if {[dict get $row netlists] eq "layout"} { return "extracted layout" }
    set files [glob -nocomplain [file join $dir spec $bench * cells.spice]]
    if {![llength $files]} { ::results::fail "no cells.spice of bench $bench in [file join $dir spec $bench]" }
    set extracted 0
    foreach f $files {
        set head [lrange [split [::results::read_text $f] \n] 0 20]
        if {[llength [lsearch -all -regexp $head {^\* \S+, extracted}]]} { incr extracted }
    }
    if {$extracted == [llength $files]} { return "extracted layout" }
    if {$extracted == 0} { return "schematic" }
    ::results::fail "bench $bench ran on the extraction in $extracted of [llength $files] runs"
}

# signoff's status without its netlist words
proc ::figures::status {text} {
    if {![regexp {^(met|missed|measured|not measured)( on the (schematic|layout))?( \(stretch\))?$} $text -> word - - stretch]} {
        ::results::fail "unreadable status '$text'"
    }
    set word [expr {$word eq "measured" ? "printed" : $word}]
    return [expr {$stretch ne "" ? "$word, stretch" : $word}]
}

# the typical column: the tt corner's figure
proc ::figures::typical {row} {
    if {[dict exists $row corners tt]} { return [::results::fmt [dict get $row corners tt]] }
    return ""
}

# least and greatest with their places, the first of equal values
proc ::figures::extremes {places} {
    lassign [lindex $places 0] lo_at lo
    lassign [lindex $places 0] hi_at hi
    foreach p [lrange $places 1 end] {
        lassign $p at v
        if {$v < $lo} { set lo $v; set lo_at $at }
        if {$v > $hi} { set hi $v; set hi_at $at }
    }
    return [list $lo $lo_at $hi $hi_at]
}

# a row with a limit shows signoff's worst; a printed one, its span
proc ::figures::worst {row} {
    if {[dict get $row worst] eq ""} { return [list "" ""] }
    if {[dict get $row limit] ne "no limit"} {
        return [list [::results::fmt [dict get $row worst]] [dict get $row where]]
    }
    lassign [extremes [dict get $row places]] lo lo_at hi hi_at
    return [list "[::results::fmt $lo] to [::results::fmt $hi]" "$lo_at to $hi_at"]
}

proc ::figures::rows_of {dir config run_label} {
    set run [::results::read_run $dir]
    set lines {}
    foreach r [match $config $run] {
        lassign [worst $r] value where
        lappend lines "| [dict get $r name] | [dict get $r about] | [dict get $r limit] | [dict get $r unit] | [typical $r] | $value | $where | [source $dir $r] | $run_label | [status [dict get $r status]] |"
    }
    return $lines
}

# the figure table of both runs
proc ::figures::figure_table {macro_dir macro_config core_dir core_config} {
    set out {}
    lappend out "| row | figure | limit | unit | tt | worst | where | source | run | status |"
    lappend out "|---|---|---|---|---|---|---|---|---|---|"
    lappend out {*}[rows_of $macro_dir $macro_config [file tail $macro_dir]]
    lappend out {*}[rows_of $core_dir $core_config [file tail $core_dir]]
    return [join $out \n]
}

# the core's area, from signoff's report and the layout script's printout
proc ::figures::area {core_dir layout_log} {
    package require json
    set report [::json::json2dict [::results::read_text [file join $core_dir report.json]]]
    if {![dict exists $report figures osabalna_core.area_um2]} {
        ::results::fail "no osabalna_core.area_um2 in [file join $core_dir report.json]"
    }
    set area [dict get $report figures osabalna_core.area_um2]
    set printed [::results::log_figures $layout_log {core_width_um core_height_um}]
    set w [dict get $printed core_width_um]
    set h [dict get $printed core_height_um]
    if {![::results::number $area] || abs($w * $h - $area) > 0.01 * $area} {
        ::results::fail "the outline $w x $h um does not make the area $area um2"
    }
    return [join [list \
        "| drawn core | width | height | area |" \
        "|---|---|---|---|" \
        [format "| osabalna_core | %.1f um | %.1f um | %.0f um² (%.3f mm²) |" $w $h $area [expr {$area / 1e6}]]] \n]
}

# DC levels at the pins, as the p1db bench and the ac bench's post script print them
proc ::figures::dc_levels {macro_dir} {
    variable ::results::corners
    set out [list "| corner | RFIN | OUTP | OUTN |" "|---|---|---|---|"]
    foreach c $corners {
        set rfin [::results::log_figures [file join $macro_dir spec p1db $c run.log] rfin_dc_v]
        set outs [::results::log_figures [file join $macro_dir spec ac $c post.log] {vout_p_dc vout_n_dc}]
        lappend out [format "| %s | %.3f V | %.3f V | %.3f V |" $c [dict get $rfin rfin_dc_v] \
            [dict get $outs vout_p_dc] [dict get $outs vout_n_dc]]
    }
    return [join $out \n]
}

# the model bench's printed figures at each corner, or a mark that the run has none
proc ::figures::model_figures {macro_dir name} {
    variable ::results::corners
    set found {}
    foreach c $corners {
        set log [file join $macro_dir spec model $c command.log]
        if {[file exists $log]} { dict set found $c [::results::log_figures $log] }
    }
    return $found
}

proc ::figures::model_fit {found name} {
    variable ::results::corners
    if {![dict size $found]} {
        return "Not measured yet: $name has no model bench. This table fills when the figure-table tool reads a run that has one."
    }
    set have [lmap c $corners {expr {[dict exists $found $c] ? $c : [continue]}}]
    set keys {}
    dict for {c figs} $found {
        foreach k [dict keys $figs] {
            if {[regexp {_(model|transistor)_} $k] || [string match run_* $k]} continue
            if {$k ni $keys} { lappend keys $k }
        }
    }
    set out [list "| parameter | [join $have { | }] |" "|---|[string repeat ---| [llength $have]]"]
    foreach k $keys {
        set cells [lmap c $have {expr {[dict exists $found $c $k] ? [::results::fmt [dict get $found $c $k]] : ""}}]
        lappend out "| $k | [join $cells { | }] |"
    }
    return [join $out \n]
}

proc ::figures::model_limits {found name} {
    if {![dict exists $found tt]} {
        return "Not measured yet: $name has no model bench at tt. This table fills when the figure-table tool reads a run that has one."
    }
    set figs [dict get $found tt]
    set out [list "| figure at tt | model | transistors | difference |" "|---|---|---|---|"]
    foreach k [lsort [dict keys $figs]] {
        # run_*: the bench's own run times
        if {[string match run_* $k] || ![regexp {^(.*)_model_(.*)$} $k -> head tail]} continue
        # the transistors' partner, exact or with one qualifier (a stand-in such as _300ns_)
        set t ${head}_transistor_$tail
        set label ${head}_$tail
        if {![dict exists $figs $t]} {
            set near [lsearch -all -inline -regexp [dict keys $figs] "^[string map {. \\.} $head]_transistor_\[a-z0-9\]+_[string map {. \\.} $tail]\$"]
            if {[llength $near] != 1} { ::results::fail "the model bench prints $k without $t" }
            set t [lindex $near 0]
            regexp {_transistor_([a-z0-9]+)_} $t -> qualifier
            set label "$label (transistors: $qualifier)"
        }
        set m [dict get $figs $k]
        set x [dict get $figs $t]
        lappend out "| $label | [::results::fmt $m] | [::results::fmt $x] | [::results::fmt [expr {$m - $x}]] |"
    }
    if {[llength $out] == 2} { ::results::fail "the model bench at tt prints no model and transistor pair" }
    return [join $out \n]
}

# text between <!-- NAME begin --> and <!-- NAME end --> replaced
proc ::figures::fill {text marker body} {
    set begin "<!-- $marker begin -->"
    set end "<!-- $marker end -->"
    set i [string first $begin $text]
    set j [string first $end $text]
    if {$i < 0 || $j < $i} { ::results::fail "the datasheet has no $begin ... $end" }
    if {[string first $begin $text [expr {$i + 1}]] >= 0 || [string first $end $text [expr {$j + 1}]] >= 0} {
        ::results::fail "the datasheet has $marker twice"
    }
    return "[string range $text 0 [expr {$i + [string length $begin] - 1}]]\n$body\n[string range $text $j end]"
}

# every generated part of the datasheet, from one project tree's runs
proc ::figures::datasheet {name tree datasheet} {
    set macro [file join $tree build signoff osabalna]
    set core [file join $tree build signoff osabalna_core]
    set log [file join $tree build layout osabalna_core.log]
    puts "figure_table: configurations of $tree"
    set macro_config [config_rows $tree signoff/osabalna.toml]
    set core_config [config_rows $tree signoff/osabalna_core.toml]
    puts "figure_table: rows of $macro and $core"
    set table [figure_table $macro $macro_config $core $core_config]
    puts "figure_table: area from [file join $core report.json] and $log"
    set area [area $core $log]
    puts "figure_table: DC levels from the p1db and ac benches"
    set levels [dc_levels $macro]
    puts "figure_table: model figures of [file join $macro spec model]"
    set found [model_figures $macro $name]
    # the tree is named as a placeholder: a machine's own path means nothing to a reader
    set command "tclsh tools/figure_table.tcl \"$name\" TREE $datasheet"
    set note "Generated from the $name by `$command`, TREE being that run's project folder; do not edit by hand."
    set short "Generated by tools/figure_table.tcl from the $name."
    set text [::results::read_text $datasheet]
    set text [fill $text figure-table "$note\n\n$table"]
    set text [fill $text area "$short\n\n$area"]
    set text [fill $text dc-levels "$short\n\n$levels"]
    set text [fill $text model-fit "$short\n\n[model_fit $found "the $name"]"]
    set text [fill $text model-limits "$short\n\n[model_limits $found "the $name"]"]
    set fh [open $datasheet w]
    puts $fh $text
    close $fh
    puts "figure_table: wrote $datasheet, [expr {[llength [split $table \n]] - 2}] rows"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tools/figure_table.tcl RUN_NAME TREE DATASHEET"
        exit 2
    }
    if {[catch {::figures::datasheet {*}$argv} msg]} {
        puts stderr "figure_table: $msg"
        exit 1
    }
}
