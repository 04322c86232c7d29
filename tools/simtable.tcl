# simulation table

# signoff's own line shortens a long list ("and 8 more"): the bench's own log beside it, where the
# Makefile kept one, gives every figure. A log with no figure fails the table.
set rc 0
puts [format "%-10s %-8s %-30s %s" bench corner figure value]
puts [string repeat - 64]
set verdicts {}
foreach log $argv {
    set bench [lindex [split [file tail $log] .] 0]
    if {![file readable $log]} { puts "$bench: no log ($log)"; set rc 1; continue }
    set fh [open $log]; set lines [split [read $fh] \n]; close $fh
    set found 0
    set runlog [file rootname $log].run.log
    if {[file readable $runlog]} {
        set corner [expr {[llength [split [file tail $log] .]] > 2 ? [lindex [split [file tail $log] .] 1] : "tt"}]
        set fh [open $runlog]; set rlines [split [read $fh] \n]; close $fh
        foreach line $rlines {
            if {[regexp {^([A-Za-z][A-Za-z0-9_]*) = (\S+)$} [string trim $line] -> name val]} {
                incr found
                puts [format "%-10s %-8s %-30s %s" $bench $corner $name $val]
            }
        }
        foreach line $lines { if {[regexp {^row } $line]} { lappend verdicts $line } }
        if {!$found} { puts "$bench: printed no figure (see $runlog)"; set rc 1 }
        continue
    }
    foreach line $lines {
        if {[regexp "^$bench (\\S+?)(?: sample \\d+)?: (.*)$" $line -> corner figs]} {
            incr found
            foreach pair [split $figs ,] {
                if {[regexp {^\s*([A-Za-z0-9_]+)=(\S+)\s*$} $pair -> name val]} {
                    puts [format "%-10s %-8s %-30s %s" $bench $corner $name $val]
                } elseif {[regexp {^\s*([A-Za-z0-9_]+)=(\S+) and \d+ more\s*$} $pair -> name val]} {
                    puts [format "%-10s %-8s %-30s %s" $bench $corner $name $val]
                    puts [format "%-10s %-8s %s" $bench $corner "(signoff shortened the list: see the bench's run folder)"]
                } else {
                    puts "$bench: unparsed figure '$pair'"; set rc 1
                }
            }
        } elseif {[regexp {^row } $line]} {
            lappend verdicts $line
        }
    }
    if {!$found} { puts "$bench: printed no figure (see $log)"; set rc 1 }
}
puts ""
foreach v $verdicts { puts $v }
exit $rc
