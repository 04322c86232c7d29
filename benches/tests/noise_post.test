# noise ranking tests
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set script [file join $root benches noise_post.tcl]
set case [file join $root tests cases noise]

# the case folder copied, with one file's text mapped
proc folder {name {file ""} {map {}}} {
    set dir [file join [temporaryDirectory] $name]
    file delete -force $dir
    file copy [file join $::case] $dir
    if {$file ne ""} {
        set path [file join $dir $file]
        set fh [open $path]; set text [read $fh]; close $fh
        set fh [open $path w]; puts -nonewline $fh [string map $map $text]; close $fh
    }
    return $dir
}

# exit status and printout of the ranking on a folder
proc rank {dir {lo 4} {hi 5}} {
    set rc [catch {exec tclsh $::script $dir $lo $hi 2>@1} out options]
    set code 0
    if {$rc} {
        set code [lindex [dict get $options -errorcode] 2]
        if {$code eq ""} { set code 99 }
    }
    file delete -force $dir
    list $code $out
}

proc lines {out pattern} {
    set found {}
    foreach line [split $out \n] {
        if {[string match $pattern $line]} { lappend found $line }
    }
    return $found
}

# known answer
test rank-known {fingers grouped by gate, resistors by width, terms over the source's} -body {
    puts "noise ranking: known case"
    lassign [rank [folder known]] code out
    list $code [lines $out contributor*] [lines $out contrib_*]
} -result {0 {{contributor 1: xcore: res_generic_po w=6} {contributor 2: xcore: nfet_01v8_lvt on vgcg_gate} {contributor 3: xcore: nfet_01v8 on gcs_gate} {contributor 4: xdut.xbias.xmp1}} {{contrib_1_f = 4.0000} {contrib_2_f = 3.0000} {contrib_3_f = 2.0000} {contrib_4_f = 1.0000} {contrib_sum_f = 10.0000}}}

# worst over the window
test window-worst {the worse code of the window is judged, and ranked} -body {
    puts "noise window: code 5 worse than code 4"
    lassign [rank [folder worst]] code out
    list $code [lines $out nf_915_db*] [lines $out noise_factor*] [lindex [lines $out contributor*] 0]
} -result {0 {{nf_915_db = 10.4139} {nf_915_db_at_code = 5}} {{noise_factor = 11.0}} {contributor 1: xcore: res_generic_po w=6}}

test window-worst-swapped {with the figures swapped the other code is judged, with its own ranking} -body {
    puts "noise window: code 4 worse than code 5"
    set dir [folder worst2 run.log {"noise_factor_c4 = 5.75" "noise_factor_c4 = 11" "nf_915_db_c4 = 7.5967" "nf_915_db_c4 = 10.4139"
        "noise_factor_c5 = 11" "noise_factor_c5 = 5.75" "nf_915_db_c5 = 10.4139" "nf_915_db_c5 = 7.5967"}]
    file rename [file join $dir noise_terms_c4.txt] [file join $dir x]
    file rename [file join $dir noise_terms_c5.txt] [file join $dir noise_terms_c4.txt]
    file rename [file join $dir x] [file join $dir noise_terms_c5.txt]
    lassign [rank $dir] code out
    list $code [lines $out nf_915_db*] [lindex [lines $out contributor*] 0]
} -result {0 {{nf_915_db = 10.4139} {nf_915_db_at_code = 4}} {contributor 1: xcore: res_generic_po w=6}}

test window-one-code {a window of code 4 alone ranks code 4} -body {
    puts "noise window: code 4 alone"
    lassign [rank [folder one] 4 4] code out
    list $code [lines $out nf_915_db*] [lines $out contrib_sum_f*]
} -result {0 {{nf_915_db = 7.5967} {nf_915_db_at_code = 4}} {{contrib_sum_f = 4.7500}}}

test window-missing-code {a window code the run did not print fails} -body {
    puts "noise window: code 3 missing"
    lindex [rank [folder gap] 3 5] 0
} -result 2

# both orders
test rank-swapped {the resistor and the bias device swap places when their terms swap} -body {
    puts "noise ranking: resistor and bias swapped"
    set dir [folder swapped noise_terms_c5.txt {
        {rsky130_fd_pr__res_generic_po = 2.0000000000e-09} {rsky130_fd_pr__res_generic_po = 1.0000000000e-09}
        {xmp1.msky130_fd_pr__pfet_01v8 = 1.0000000000e-09} {xmp1.msky130_fd_pr__pfet_01v8 = 2.0000000000e-09}}]
    lassign [rank $dir] code out
    list $code [lindex [lines $out contributor*] 0] [lindex [lines $out contributor*] end]
} -result {0 {contributor 1: xdut.xbias.xmp1} {contributor 4: xcore: res_generic_po w=6}}

# bad input
test rank-sum {terms that miss the noise factor fail} -body {
    puts "noise ranking: noise factor 12 against terms of 10"
    lindex [rank [folder sum run.log {"noise_factor_c5 = 11" "noise_factor_c5 = 12"}]] 0
} -result 1

test rank-garbled {a value that is no number fails} -body {
    puts "noise ranking: garbled value"
    lindex [rank [folder garbled noise_terms_c5.txt {"= 1.7320508076e-09" "= 1.73e-09x"}]] 0
} -result 2

test rank-no-source {no source term fails} -body {
    puts "noise ranking: no source term"
    lindex [rank [folder nosource noise_terms_c5.txt {"onoise_rs =" "onoise_src ="}]] 0
} -result 2

test rank-missing {a folder without its terms fails} -body {
    puts "noise ranking: missing terms file"
    set dir [folder missing]
    file delete [file join $dir noise_terms_c5.txt]
    lindex [rank $dir] 0
} -result 2

test rank-no-factor {a log without the noise factor fails} -body {
    puts "noise ranking: log without noise_factor"
    lindex [rank [folder nofactor run.log {"noise_factor_c5 = 11" ""}]] 0
} -result 2

cleanupTests
