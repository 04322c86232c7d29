# datasheet plot tests
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] plot_datasheet.tcl]

set scratch [makeDirectory plot_datasheet_scratch]

proc put {name text} {
    set path [file join $::scratch $name]
    set fh [open $path w]; puts $fh $text; close $fh
    return $path
}

# compression point
# compression is -0.5 dB at -10 dBm and -2 dB at -5 dBm: linear in power between them,
# -1 dB falls at 0.1 + 0.5·(0.316228 - 0.1)/1.5 mW, -7.6428 dBm
test compression-known {the crossing, linear in power between the bracketing points} -body {
    lassign [::plots::compression_point {{-40 20} {-10 19.5} {-5 18}}] p1 gss
    list [format %.4f $p1] $gss
} -result {-7.6428 20}

test compression-first-bracket {the first point 1 dB down ends the search} -body {
    format %.4f [lindex [::plots::compression_point {{-40 20} {-10 19.5} {-5 18} {0 19.9} {5 17}}] 0]
} -result -7.6428

test compression-exact {a point exactly 1 dB down is the answer} -body {
    format %.4f [lindex [::plots::compression_point {{-40 20} {-10 19.5} {-5 19}}] 0]
} -result -5.0000

test compression-rising {a gain that rises never compresses} -body {
    ::plots::compression_point {{-40 20} {-10 20.5} {-5 22}}
} -returnCodes error -result {the gain never falls 1 dB below its small-signal value}

test compression-order {powers out of order fail} -body {
    ::plots::compression_point {{-40 20} {-5 18} {-10 19.5}}
} -returnCodes error -result {the powers do not rise at -10 dBm}

test compression-short {fewer than three powers fail} -body {
    ::plots::compression_point {{-40 20} {-5 18}}
} -returnCodes error -result {fewer than three powers}

# wrdata files
test columns-known {scale and vectors} -body {
    ::plots::read_curves [put ac.dat " 3.0e+08  19.37  3.0e+08 -14.59 \n 3.05e+08  19.36  3.05e+08 -14.54 "] 2
} -result {{300000000.0 19.37 300000000.0 -14.59} {305000000.0 19.36 305000000.0 -14.54}}

test columns-garbled {a value that is no number fails} -body {
    ::plots::read_columns [put bad.dat " 3.0e+08 19.37\n 3.05e+08 nan"] 2
} -returnCodes error -match glob -result {*line 2: 'nan' is no number}

test columns-width {a short line fails} -body {
    ::plots::read_columns [put short.dat " 3.0e+08 19.37\n 3.05e+08"] 2
} -returnCodes error -match glob -result {*line 2: 1 columns, not 2}

test columns-missing {a missing file fails} -body {
    ::plots::read_columns [file join $::scratch none.dat] 2
} -returnCodes error -match glob -result {no *none.dat}

test columns-scale {vectors on different scales fail} -body {
    ::plots::read_curves [put scale.dat " 1 2 1 3\n 2 2 5 3"] 2
} -returnCodes error -match glob -result {*do not share one scale}

# codesweep log
set sweep {Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
c_nom = 4}
for {set c 0} {$c < 16} {incr c} { append sweep "\nimbalance_code${c}_db = [format %.3f [expr {1.5 - 0.2 * $c}]]\nphase_code${c}_deg = 180.5" }

test codesweep-known {c_nom and the imbalance at each code} -body {
    lassign [::plots::codesweep_curve [put sweep.log $::sweep]] c_nom curve
    list $c_nom [llength $curve] [lindex $curve 0] [lindex $curve 15]
} -result {4 16 {0 1.500} {15 -1.500}}

test codesweep-missing-code {a code the log lacks fails} -body {
    ::plots::codesweep_curve [put sweep2.log [regsub {imbalance_code7_db = \S+\n} $::sweep ""]]
} -returnCodes error -match glob -result {no imbalance_code7_db in *}

test codesweep-garbled {a garbled figure fails} -body {
    ::plots::codesweep_curve [put sweep3.log [string map {"imbalance_code3_db = 0.900" "imbalance_code3_db = 0.9.1"} $::sweep]]
} -returnCodes error -match glob -result {unreadable figure in *imbalance_code3_db = 0.9.1}

# the figure run
set rows [list \
    [dict create name gain_915 limit "at least 11" where ff_hot corners {tt 18.8 ff_hot 17.3}] \
    [dict create name trimmed limit "at most 1" where "ss_hot sample 3" samples {0.1 0.4}] \
    [dict create about "model" limit "at most 0.5" where ""]]

test limit-known {a limit's number} -body {
    list [::plots::limit_of "at least 11"] [::plots::limit_of "at most -8"]
} -result {11 -8}

test limit-garbled {a limit without a bound fails} -body {
    ::plots::limit_of "no limit"
} -returnCodes error -result {unreadable limit 'no limit'}

test worst-corner {the row's worst place} -body {
    list [::plots::worst_corner $::rows gain_915] [::plots::at_tt $::rows gain_915]
} -result {ff_hot 18.8}

test worst-sample {a worst at a sample is no corner to plot} -body {
    ::plots::worst_corner $::rows trimmed
} -returnCodes error -result {row trimmed's worst is at 'ss_hot sample 3', not at a corner}

test missing-row {a row the run does not hold fails} -body {
    ::plots::worst_corner $::rows s11
} -returnCodes error -result {the figure run has no measured row s11}

removeDirectory plot_datasheet_scratch
cleanupTests
