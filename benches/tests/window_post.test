# worst-over-window tests
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set script [file join $root benches window_post.tcl]
set case [file join $root tests cases window run]
source $script

# the case's run.log with some text mapped, in a folder of its own
proc folder {name {map {}}} {
    set dir [file join [temporaryDirectory] $name]
    file delete -force $dir
    file mkdir $dir
    set fh [open [file join $::case run.log]]; set text [read $fh]; close $fh
    set fh [open [file join $dir run.log] w]; puts -nonewline $fh [string map $map $text]; close $fh
    return $dir
}

# exit status and the lines of the post script on a folder and window
proc post {dir lo hi args} {
    set rc [catch {exec tclsh $::script $dir $lo $hi {*}$args 2>@1} out options]
    set code 0
    if {$rc} {
        set code [lindex [dict get $options -errorcode] 2]
        if {$code eq ""} { set code 99 }
    }
    file delete -force $dir
    list $code [split $out \n]
}

# known answers
test worst-known {each figure's worst over the window, the others at the first one's code} -body {
    puts "window post: known case, codes 3 to 5"
    post [folder known] 3 5 gain_915_db:min load_vov_mv:min tau_diff_ps:abs
} -result {0 {{window_low = 3} {window_high = 5} {gain_915_db = 18.2} {gain_915_db_at_code = 4} {load_vov_mv = 400.0} {load_vov_mv_at_code = 5} {tau_diff_ps = -3.0} {tau_diff_ps_at_code = 5} {phase_deg = 179.5}}}

test worst-narrow {a window of one code judges that code alone} -body {
    puts "window post: code 5 alone"
    post [folder narrow] 5 5 gain_915_db:min
} -result {0 {{window_low = 5} {window_high = 5} {gain_915_db = 18.9} {gain_915_db_at_code = 5} {load_vov_mv = 400.0} {phase_deg = 180.0} {tau_diff_ps = -3.0}}}

test worst-max {max takes the greatest} -body {
    ::osabalna::worst::pick [::osabalna::worst::coded "x_c1 = -8.2\nx_c2 = -7.9\nx_c3 = -8.4\n"] x max 1 3
} -result {2 -7.9}

# both orders
test worst-order-min {the least gain is found whichever code holds it} -body {
    set a [::osabalna::worst::pick [::osabalna::worst::coded "g_c0 = 17\ng_c1 = 18\n"] g min 0 1]
    set b [::osabalna::worst::pick [::osabalna::worst::coded "g_c0 = 18\ng_c1 = 17\n"] g min 0 1]
    list $a $b
} -result {{0 17.0} {1 17.0}}

test worst-order-max {the greatest noise figure is found whichever code holds it} -body {
    set a [::osabalna::worst::pick [::osabalna::worst::coded "n_c7 = 4.2\nn_c8 = 4.6\n"] n max 7 8]
    set b [::osabalna::worst::pick [::osabalna::worst::coded "n_c7 = 4.6\nn_c8 = 4.2\n"] n max 7 8]
    list $a $b
} -result {{8 4.6} {7 4.6}}

test worst-order-abs {abs takes the larger magnitude of either sign} -body {
    set a [::osabalna::worst::pick [::osabalna::worst::coded "t_c0 = -4\nt_c1 = 3\n"] t abs 0 1]
    set b [::osabalna::worst::pick [::osabalna::worst::coded "t_c0 = 3\nt_c1 = -4\n"] t abs 0 1]
    list $a $b
} -result {{0 -4.0} {1 -4.0}}

test worst-outside {a worse value outside the window is not judged} -body {
    ::osabalna::worst::pick [::osabalna::worst::coded "g_c2 = 10\ng_c3 = 18\ng_c4 = 17\ng_c5 = 9\n"] g min 3 4
} -result {4 17.0}

# bad input
test worst-missing-code {a window code without the figure fails: the load was off at code 6} -body {
    puts "window post: window reaches code 6, which has no gain"
    lindex [post [folder gap] 3 6 gain_915_db:min] 0
} -result 1

test worst-garbled {a value that is no number fails} -body {
    puts "window post: garbled value"
    lindex [post [folder garbled {"gain_915_db_c4 = 18.20" "gain_915_db_c4 = 18.2O"}] 3 5 gain_915_db:min] 0
} -result 1

test worst-twice {a figure printed twice at one code fails} -body {
    puts "window post: a code printed twice"
    lindex [post [folder twice {"gain_915_db_c5 = 18.90" "gain_915_db_c4 = 18.90"}] 3 5 gain_915_db:min] 0
} -result 1

test worst-absent {a figure the run never printed fails} -body {
    lindex [post [folder absent] 3 5 nf_915_db:max] 0
} -result 1

test worst-direction {an unknown direction fails} -body {
    lindex [post [folder direction] 3 5 gain_915_db:worst] 0
} -result 1

test worst-no-log {a folder without run.log fails} -body {
    set dir [folder nolog]
    file delete [file join $dir run.log]
    lindex [post $dir 3 5 gain_915_db:min] 0
} -result 1

test worst-no-window {no folder and window and no SIGNOFF_DIR fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach n [array names ::env SIGNOFF_*] { unset ::env($n) }
    set rc [catch {exec tclsh $::script gain_915_db:min 2>@1} out]
    array set ::env $saved
    list $rc $out
} -result {1 {window post: no SIGNOFF_DIR, and no folder and window given
child process exited abnormally}}

cleanupTests
