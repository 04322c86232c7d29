# results_table.tcl: the README's results table, written from one signoff run's spec/table.md and
# spec/values.csv (the run folder is the argument, e.g. build/signoff/osabalna).
# One line a row of the specification: its limit, its figure at each corner (schematic), the
# 50-sample range where the row has samples, the worst and signoff's status. Prints Markdown.
# Fails (exit 1) on a missing file or a line it cannot read.
set dir [lindex $argv 0]
if {$dir eq ""} { puts stderr "usage: tclsh tools/results_table.tcl RUN_FOLDER"; exit 2 }
set corners {tt ss_hot ss_cold ff_cold ff_hot}
foreach f {table.md values.csv} {
    if {![file readable [file join $dir spec $f]]} { puts stderr "results_table: no [file join $dir spec $f]"; exit 1 }
}
# values.csv: row,where,value,unit,netlist
set fh [open [file join $dir spec values.csv]]; set lines [split [string trim [read $fh]] \n]; close $fh
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { puts stderr "results_table: unexpected header in values.csv"; exit 1 }
set order {}
foreach line [lrange $lines 1 end] {
    set f [split $line ,]
    if {[llength $f] != 5} { puts stderr "results_table: unreadable line in values.csv: $line"; exit 1 }
    lassign $f row where value unit netlist
    if {$row ni $order} { lappend order $row }
    if {[regexp {^tt sample \d+$} $where]} {
        lappend samples($row) $value
    } else {
        set val($row,$where) $value
    }
}
# table.md: | about | limit | worst | unit | where | least | greatest | status |, in the rows' order
set fh [open [file join $dir spec table.md]]; set tlines [split [string trim [read $fh]] \n]; close $fh
set trows {}
foreach line [lrange $tlines 2 end] {
    set cells [lrange [split $line |] 1 end-1]
    if {[llength $cells] != 8} { puts stderr "results_table: unreadable line in table.md: $line"; exit 1 }
    lappend trows [lmap c $cells {string trim $c}]
}
proc fmt {v} { if {$v eq ""} { return "" }; return [format %.4g $v] }
puts "| row | limit | unit | [join $corners { | }] | 50 samples (tt) | worst | status |"
puts "|---|---|---|[string repeat ---| [llength $corners]]---|---|---|"
# values.csv lists only measured rows; table.md lists every row: pair them by position among the
# measured ones and keep the unmeasured ones by their words.
set i 0
foreach t $trows {
    lassign $t about limit worst unit where least greatest status
    if {[string match "not measured*" $status]} {
        puts "| $about | $limit | $unit |[string repeat " |" [llength $corners]] | | $status |"
        continue
    }
    set row [lindex $order $i]; incr i
    # the pairing must hold: table.md's worst figure is one of this row's values
    set all [concat [expr {[info exists samples($row)] ? $samples($row) : {}}] \
        [lmap c $corners {expr {[info exists val($row,$c)] ? $val($row,$c) : [continue]}}]]
    if {![string is double -strict $worst] || [llength [lmap v $all {expr {abs($v - $worst) <= 1e-3*abs($worst) + 1e-9 ? 1 : [continue]}}]] == 0} {
        puts stderr "results_table: table.md's row '$about' does not pair with values.csv's $row"; exit 1
    }
    set cells {}
    foreach c $corners { lappend cells [expr {[info exists val($row,$c)] ? [fmt $val($row,$c)] : ""}] }
    set s ""
    if {[info exists samples($row)]} {
        set vs [lsort -real $samples($row)]
        set s "[fmt [lindex $vs 0]] to [fmt [lindex $vs end]] ([llength $vs])"
    }
    puts "| $row | $limit | $unit | [join $cells { | }] | $s | [fmt $worst] at $where | $status |"
}
