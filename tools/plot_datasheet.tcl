# datasheet plots

source [file join [file dirname [file normalize [info script]]] runs.tcl]

namespace eval ::plots {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sims [file join build signoff]
    variable work [file join build datasheet]
    variable bands {433 868 915}
    variable colours {tt #1f4e9c ss_hot #c0392b ss_cold #8e44ad ff_cold #16a085 ff_hot #d35400}
}

proc ::plots::fail {msg} {
    return -code error -errorcode {OSABALNA PLOTS} $msg
}

# wrdata columns: scale and value pairs, every line the same width
proc ::plots::read_columns {path ncols} {
    set rows {}
    set n 0
    foreach line [split [::results::read_text $path] \n] {
        incr n
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $ncols} { fail "$path line $n: [llength $fields] columns, not $ncols" }
        foreach f $fields {
            if {![::results::number $f]} { fail "$path line $n: '$f' is no number" }
        }
        lappend rows [lmap f $fields {expr {double($f)}}]
    }
    if {[llength $rows] < 2} { fail "$path holds fewer than two points" }
    return $rows
}

# one wrdata curve of several vectors, each on its own copy of the scale
proc ::plots::read_curves {path nvec} {
    set rows [read_columns $path [expr {2 * $nvec}]]
    foreach r $rows {
        foreach {x y} [lrange $r 2 end] {
            if {$x != [lindex $r 0]} { fail "$path: the vectors do not share one scale" }
        }
    }
    return $rows
}

# the 1 dB compression point: powers rising, the first point small-signal;
# linear in power between the two points that bracket -1 dB
proc ::plots::compression_point {points} {
    if {[llength $points] < 3} { fail "fewer than three powers" }
    set last ""
    foreach pt $points {
        set p [lindex $pt 0]
        if {$last ne "" && $p <= $last} { fail "the powers do not rise at $p dBm" }
        set last $p
    }
    lassign [lindex $points 0] plo gss
    set clo 0.0
    foreach pt [lrange $points 1 end] {
        lassign $pt p g
        set c [expr {$g - $gss}]
        if {$c <= -1.0} {
            set xlo [expr {10 ** ($plo / 10.0)}]
            set xhi [expr {10 ** ($p / 10.0)}]
            set x [expr {$xlo + (-1.0 - $clo) * ($xhi - $xlo) / ($c - $clo)}]
            return [list [expr {10 * log10($x)}] $gss]
        }
        set plo $p
        set clo $c
    }
    fail "the gain never falls 1 dB below its small-signal value"
}

# imbalance against code from the codesweep bench's log
proc ::plots::codesweep_curve {log} {
    set keys [list c_nom]
    for {set c 0} {$c < 16} {incr c} { lappend keys imbalance_code${c}_db }
    set figures [::results::log_figures $log $keys]
    set curve {}
    for {set c 0} {$c < 16} {incr c} { lappend curve [list $c [dict get $figures imbalance_code${c}_db]] }
    return [list [dict get $figures c_nom] $curve]
}

# a limit's number from its words
proc ::plots::limit_of {text} {
    if {![regexp {^at (least|most) (\S+)$} $text -> - value] || ![::results::number $value]} {
        fail "unreadable limit '$text'"
    }
    return $value
}

# a row of the figure run
proc ::plots::row {rows name} {
    foreach r $rows {
        if {[dict exists $r name] && [dict get $r name] eq $name} { return $r }
    }
    fail "the figure run has no measured row $name"
}

proc ::plots::worst_corner {rows name} {
    variable ::results::corners
    set where [dict get [row $rows $name] where]
    if {$where ni $corners} { fail "row $name's worst is at '$where', not at a corner" }
    return $where
}

proc ::plots::at_tt {rows name} {
    set r [row $rows $name]
    if {![dict exists $r corners tt]} { fail "row $name has no figure at tt" }
    return [dict get $r corners tt]
}

# a run's folder of a plot bench
proc ::plots::sim_dir {bench corner} {
    variable sims
    return [file join $sims osabalna.sim.$bench spec $bench $corner]
}

# the tree the plots come from
proc ::plots::tree {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} { fail "git: $hash" }
    if {[catch {exec git -C $root status --porcelain -- spice layout benches} changes]} { fail "git: $changes" }
    return [expr {$changes eq "" ? "tree of $hash" : "tree of $hash with local changes"}]
}

# gnuplot's part common to every plot
proc ::plots::head {png title xlabel ylabel stamp} {
    return [join [list \
        "set terminal pngcairo size 640,400 noenhanced font \"DejaVu Sans,9\"" \
        "set output \"$png\"" \
        "set title \"$title\"" \
        "set xlabel \"$xlabel\"" \
        "set ylabel \"$ylabel\"" \
        "set grid lc rgb \"#dddddd\"" \
        "set key bottom right box opaque" \
        "set bmargin 5" \
        "set label 99 \"$stamp\" at screen 0.01,0.015 font \"DejaVu Sans,7\" tc rgb \"#555555\""] \n]
}

proc ::plots::band_marks {} {
    variable bands
    set out {}
    set i 10
    foreach f $bands {
        lappend out "set arrow $i from $f,graph 0 to $f,graph 1 nohead dt 2 lc rgb \"#888888\""
        lappend out "set label $i \"$f\" at $f,graph 1.03 center font \"DejaVu Sans,8\""
        incr i
    }
    return [join $out \n]
}

proc ::plots::write {path text} {
    set fh [open $path w]
    puts $fh $text
    close $fh
}

proc ::plots::gnuplot {script} {
    if {[catch {exec gnuplot $script} msg]} { fail "gnuplot $script: $msg" }
}

# gain, NF and S11 against frequency, at tt and at the row's worst corner
proc ::plots::frequency_plots {rows run_name outdir stamp} {
    variable work
    variable colours
    foreach {what row file col yrange key ylabel title} {
        gain gain_915 ac.dat 1 {10:22} {right center} "gain (dB)" "Voltage gain, differential output over v(RFIN)"
        nf nf_915 nf.dat 1 {0:6} {bottom right} "noise figure (dB)" "Noise figure, source at 290 K"
        s11 s11 ac.dat 3 {*:*} {bottom right} "S11 (dB)" "Input reflection S11 at the 50 ohm port"
    } {
        set worst [worst_corner $rows $row]
        set limit [limit_of [dict get [row $rows $row] limit]]
        set plots {}
        foreach corner [lsort -unique [list tt $worst]] {
            set data [file join [sim_dir plot_freq $corner] $file]
            read_curves $data [expr {$file eq "ac.dat" ? 2 : 1}]
            set label [expr {$corner eq "tt" ? "tt" : "$corner, worst in the $run_name"}]
            lappend plots "\"$data\" using (\$1/1e6):[expr {$col + 1}] with lines lw 2 lc rgb \"[dict get $colours $corner]\" title \"$label\""
        }
        if {$what eq "s11"} {
            set limit_line "set arrow 1 from 400,$limit to 1000,$limit nohead lw 2 dt 3 lc rgb \"#000000\"\nset label 1 \"limit $limit dB, 400 MHz to 1 GHz\" at 410,[expr {$limit + 0.6}]"
        } else {
            set limit_line "set arrow 1 from 300,$limit to 1200,$limit nohead lw 2 dt 3 lc rgb \"#000000\"\nset label 1 \"limit $limit dB at 915 MHz\" at 310,[expr {$limit + 0.3}]"
        }
        set png [file join $outdir datasheet_$what.png]
        set script [file join $work $what.gp]
        write $script [join [list [head $png $title "frequency (MHz)" $ylabel "$stamp, signoff sim plot_freq"] \
            "set xrange \[300:1200\]" "set yrange \[$yrange\]" "set key $key box opaque" [band_marks] $limit_line "plot [join $plots {, }]"] \n]
        gnuplot $script
        puts "plot_datasheet: wrote $png (tt and $worst)"
    }
}

# imbalance against trim code at the five corners
proc ::plots::trim_plot {outdir stamp} {
    variable work
    variable colours
    variable ::results::corners
    set plots {}
    foreach corner $corners {
        set log [file join $work codesweep spec codesweep $corner run.log]
        lassign [codesweep_curve $log] c_nom curve
        set data [file join $work trim_$corner.dat]
        write $data [join [lmap p $curve {join $p " "}] \n]
        lappend plots "\"$data\" using 1:2 with linespoints lw 2 pt 7 ps 0.6 lc rgb \"[dict get $colours $corner]\" title \"$corner\""
    }
    set png [file join $outdir datasheet_trim.png]
    set script [file join $work trim.gp]
    write $script [join [list [head $png "Output imbalance at 915 MHz against trim code" "trim code" "imbalance (dB)" "$stamp, signoff sim codesweep"] \
        "set xrange \[-0.5:15.5\]" "set xtics 0,1,15" "set key bottom left box opaque" \
        "set arrow 1 from $c_nom,graph 0 to $c_nom,graph 1 nohead dt 2 lc rgb \"#888888\"" \
        "set label 1 \"c_nom = $c_nom\" at [expr {$c_nom + 0.2}],graph 0.06" \
        "set arrow 2 from -0.5,1 to 15.5,1 nohead dt 3 lw 2 lc rgb \"#000000\"" \
        "set arrow 3 from -0.5,-1 to 15.5,-1 nohead dt 3 lw 2 lc rgb \"#000000\"" \
        "set label 2 \"trimmed limit, 1 dB\" at 10,1.12" \
        "plot [join $plots {, }]"] \n]
    gnuplot $script
    puts "plot_datasheet: wrote $png"
}

# gain against input power, with its 1 dB compression point
proc ::plots::compression_plot {rows run_name outdir stamp} {
    variable work
    set data [file join [sim_dir plot_p1db tt] p1db.dat]
    set points [lmap r [read_curves $data 1] {lrange $r 0 1}]
    lassign [compression_point $points] p1 gss
    set row_p1 [at_tt $rows ip1db]
    set limit [limit_of [dict get [row $rows ip1db] limit]]
    set png [file join $outdir datasheet_p1db.png]
    set script [file join $work p1db.gp]
    write $script [join [list [head $png "Gain against input power at 915 MHz, tt" "available input power (dBm)" "gain (dB)" "$stamp, signoff sim plot_p1db"] \
        "set key top right box opaque" \
        "set arrow 1 from graph 0,first [expr {$gss - 1}] to graph 1,first [expr {$gss - 1}] nohead dt 2 lc rgb \"#888888\"" \
        "set label 1 \"1 dB under the small-signal gain\" at -39,[expr {$gss - 0.85}]" \
        "set arrow 2 from $limit,graph 0 to $limit,graph 1 nohead dt 3 lw 2 lc rgb \"#000000\"" \
        "set label 2 \"limit $limit dBm\" at [expr {$limit + 0.4}],graph 0.5" \
        "set arrow 3 from $p1,graph 0 to $p1,first [expr {$gss - 1}] nohead lc rgb \"#c0392b\"" \
        "set label 3 \"P1dB [format %.2f $p1] dBm on this curve\\n[format %.2f $row_p1] dBm from the p1db bench, $run_name\" at [expr {$p1 - 0.5}],graph 0.15 right" \
        "plot \"$data\" using 1:2 with linespoints lw 2 pt 7 ps 0.7 lc rgb \"#1f4e9c\" title \"tt\""] \n]
    gnuplot $script
    puts "plot_datasheet: wrote $png (P1dB [format %.2f $p1] dBm on the curve)"
    return $p1
}

# differential output's amplitude after EN rises
proc ::plots::wakeup_plot {rows run_name outdir stamp} {
    variable work
    set dir [sim_dir plot_wakeup tt]
    set data [file join $dir wakeup.dat]
    read_curves $data 1
    set aend [dict get [::results::log_figures [file join $dir run.log] amp_end_mv] amp_end_mv]
    set t_wake [at_tt $rows wakeup]
    set limit [limit_of [dict get [row $rows wakeup] limit]]
    set hi [expr {$aend * 10 ** (1 / 20.0)}]
    set lo [expr {$aend * 10 ** (-1 / 20.0)}]
    set png [file join $outdir datasheet_wakeup.png]
    set script [file join $work wakeup.gp]
    write $script [join [list [head $png "Wake-up at tt: differential output with a -40 dBm tone at 915 MHz" "time after the EN edge (ns)" "amplitude of v(OUTP) - v(OUTN) (mV)" "$stamp, signoff sim plot_wakeup"] \
        "set xrange \[-50:1000\]" \
        "set arrow 1 from -50,$hi to 1000,$hi nohead dt 2 lc rgb \"#888888\"" \
        "set arrow 2 from -50,$lo to 1000,$lo nohead dt 2 lc rgb \"#888888\"" \
        "set label 1 \"1 dB about the amplitude at 1 us\" at 600,[expr {$lo - 1.2}]" \
        "set arrow 3 from $t_wake,graph 0 to $t_wake,graph 1 nohead lc rgb \"#c0392b\"" \
        "set label 3 \"t_wake [format %.1f $t_wake] ns, wakeup bench, $run_name\" at [expr {$t_wake + 15}],graph 0.3" \
        "set arrow 4 from $limit,graph 0 to $limit,graph 1 nohead dt 3 lw 2 lc rgb \"#000000\"" \
        "set label 4 \"limit $limit ns\" at [expr {$limit + 10}],graph 0.5" \
        "plot \"$data\" using 1:2 with lines lw 2 lc rgb \"#1f4e9c\" title \"tt\""] \n]
    gnuplot $script
    puts "plot_datasheet: wrote $png"
}

proc ::plots::main {run_name run_dir outdir} {
    variable work
    file mkdir $work
    puts "plot_datasheet: rows of $run_dir"
    set rows [::results::read_run $run_dir]
    set stamp "generated by tools/plot_datasheet.tcl from the extracted core, [tree]"
    frequency_plots $rows $run_name $outdir $stamp
    trim_plot $outdir $stamp
    compression_plot $rows $run_name $outdir $stamp
    wakeup_plot $rows $run_name $outdir $stamp
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tools/plot_datasheet.tcl RUN_NAME RUN_FOLDER OUTPUT_FOLDER"
        exit 2
    }
    if {[catch {::plots::main {*}$argv} msg]} {
        puts stderr "plot_datasheet: $msg"
        exit 1
    }
}
