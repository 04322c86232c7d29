# noise over the code window

# The deck prints each code's noise figure and writes each code's generators to
# noise_terms_cCODE.txt. This script prints the worst noise figure over the corner's code window
# (benches/window_post.tcl) with its code, then ranks each device's term in the noise factor,
# (its output noise over the source's)^2, at that code.
#
#   tclsh benches/noise_post.tcl [FOLDER LOW HIGH]
#
# A folder and a window given by hand stand in for $SIGNOFF_DIR and the corner's window.
source [file join [file dirname [file normalize [info script]]] window_post.tcl]

if {[llength $argv] == 3} {
    lassign $argv dir lo hi
} elseif {[llength $argv] == 0 && [info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir $::env(SIGNOFF_DIR)
    if {[catch {::osabalna::window::corner_window [file join $::window_root spice lna_degen.spice]} w]} {
        puts stderr "noise_post: $w"; exit 2
    }
    lassign $w lo hi
} else {
    puts stderr "noise_post: no SIGNOFF_DIR, and no folder and window given"; exit 2
}
set log [file join $dir run.log]
if {![file readable $log]} { puts stderr "noise_post: cannot read $log"; exit 2 }
set fh [open $log]; set text [read $fh]; close $fh

# worst over the window
if {[catch {::osabalna::worst::report $text $lo $hi {nf_915_db:max}} lines]} {
    puts stderr "noise_post: $lines"; exit 2
}
puts [join $lines \n]
set code [lindex [regexp -inline -line {^nf_915_db_at_code = ([0-9]+)$} [join $lines \n]] 1]
set coded [::osabalna::worst::coded $text]
if {![dict exists $coded noise_factor $code]} { puts stderr "noise_post: no noise_factor at code $code in $log"; exit 2 }
set nfac [dict get $coded noise_factor $code]

# the generators at that code
set terms_file [file join $dir noise_terms_c$code.txt]
if {![file readable $terms_file]} { puts stderr "noise_post: cannot read $terms_file"; exit 2 }
set fh [open $terms_file]; set text [read $fh]; close $fh

# an extracted core lists each finger as its own device: group them by model and
# gate net (resistors by model and width), from the run's own cells.spice
array set group {}
set cells [file join $dir cells.spice]
if {[file readable $cells]} {
    set fh [open $cells]; set netlist [read $fh]; close $fh
    set inside ""
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} { set inside [string tolower [lindex $words 1]]; continue }
        if {$first eq ".ends"} { set inside ""; continue }
        if {$inside ne "osabalna_core" || ![regexp {^x[0-9]+$} $first]} continue
        set nodes {}
        foreach w [lrange $words 1 end] {
            if {[string first = $w] >= 0} break
            lappend nodes [string tolower $w]
        }
        set model [string map {sky130_fd_pr__ ""} [lindex $nodes end]]
        if {[llength $nodes] == 5} {
            set group($first) "xcore: $model on [lindex $nodes 1]"
        } elseif {[regexp -nocase {(?:^| )w=(\S+)} $line -> w]} {
            set group($first) "xcore: $model w=$w"
        } else {
            set group($first) "xcore: $model"
        }
    }
}
proc group_of {path} {
    if {[regexp {^xdut\.xcore\.(x[0-9]+)(\..*)?$} $path -> device] && [info exists ::group($device)]} {
        return $::group($device)
    }
    return $path
}

set rs ""; set total ""
array set dev {}
foreach line [split $text \n] {
    if {![regexp {^(onoise\S*) = (\S+)$} [string trim $line] -> name val]} continue
    if {![string is double -strict $val]} { puts stderr "noise_post: unparsed value in: $line"; exit 2 }
    switch -glob -- $name {
        onoise_spectrum { set total $val; continue }
        onoise_rs       { set rs $val; continue }
        onoise_rs_*     continue
    }
    # a device's total: onoise.m.<path>.m<model> (MOS) or onoise_r.<path>.r<model>|rbody|rhead;
    # the per-generator lines carry one more suffix (.id, .1overf, _thermal, ...) and are skipped.
    if {[regexp {_(thermal|1overf)$} $name]} continue
    if {[regexp {^onoise\.m\.(.+)\.msky130_fd_pr__[a-z0-9_]+$} $name -> path]} {
    } elseif {[regexp {^onoise_r\.(.+)\.(rsky130_fd_pr__[a-z0-9_]+|rbody|rhead)$} $name -> path]} {
    } elseif {[regexp {^onoise_r\.(.+)$} $name -> path]} {
    } else continue
    set path [group_of $path]
    if {![info exists dev($path)]} { set dev($path) 0.0 }
    set dev($path) [expr {$dev($path) + $val*$val}]
}
if {$rs eq "" || $total eq ""} { puts stderr "noise_post: no onoise_rs or onoise_spectrum in $terms_file"; exit 2 }
if {[array size dev] == 0} { puts stderr "noise_post: no device contributions in $terms_file"; exit 2 }

set terms {}
set sum 0.0
foreach {path p} [array get dev] {
    set f [expr {$p/($rs*$rs)}]
    lappend terms [list $path $f]
    set sum [expr {$sum + $f}]
}
set terms [lsort -real -decreasing -index 1 $terms]
set rank 0
foreach t [lrange $terms 0 7] {
    incr rank
    puts [format "contributor %d: %s" $rank [lindex $t 0]]
    puts [format "contrib_%d_f = %.4f" $rank [lindex $t 1]]
}
puts [format "contrib_sum_f = %.4f" $sum]
# the terms must add up to the deck's own noise factor: a device missed here would hide a term
if {abs($sum + 1.0 - $nfac) > 0.01*$nfac} {
    puts stderr [format "noise_post: the terms add to %.4f but noise_factor - 1 is %.4f" $sum [expr {$nfac - 1}]]
    exit 1
}
