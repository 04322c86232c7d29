# annotation tests
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] annotate.tcl]

set report {
unit_count = 23
head w=16 contacts=47
head w=6 contacts=17
gate gcs ohm=0.61
gate vgcg ohm=4.2
strap src gate=gcs ohm=0.165
}

set netlist {* core, extracted by Magic
.subckt core gcs vgcg src vss rfin outcg
X0 outcg vgcg rfin vss sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5 as=0.8 ps=5 w=5 l=0.15
X1 d gcs src vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5 as=0.8 ps=5 w=4 l=0.15
X5 src gcs d vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5 as=0.8 ps=5 w=4 l=0.15
X2 src n1 sky130_fd_pr__res_generic_po w=16 l=6.29
X3 vss rfin sky130_fd_pr__res_generic_po w=6 l=41.3
X4 d vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 gcs vss 1e-15
.ends
}

proc annotated {netlist report} {
    lassign [::annotate::parse_report $report] heads gates straps ports series
    return [lindex [::annotate::annotate $netlist $heads $gates $straps $ports $series] 0]
}

# a head's resistance at a given contact resistance, from the written expression
proc head_ohm {text device sw_rcp1} {
    if {![regexp -line "^$device .* r=\\{2\\*sw_rcp1/(\\d+)\\}\$" $text -> n]} {
        error "no head expression on $device"
    }
    return [expr {2.0 * $sw_rcp1 / $n}]
}

# known answers
test head-unit {a 16 um unit with 47 contacts a head gets 2 x 145 / 47 ohm at tt} -body {
    expr {abs([head_ohm [annotated $netlist $report] X2 145.0] - 6.170) < 0.01}
} -result 1

test head-narrow {a 6 um resistor with 17 contacts a head gets 26.94 ohm with res high} -body {
    expr {abs([head_ohm [annotated $netlist $report] X3 229.0] - 26.94) < 0.01}
} -result 1

test head-expression {the head is the kit's expression, never a number} -body {
    set text [annotated $netlist $report]
    list [regexp -line {^X2 src n1 sky130_fd_pr__res_generic_po w=16 l=6.29 r=\{2\*sw_rcp1/47\}$} $text] \
        [regexp -line {r=[0-9]} $text]
} -result {1 0}

test gate-moved {the CS finger's gate moves behind its gate resistor} -body {
    set text [annotated $netlist $report]
    list [regexp -line {^X1 d gcs_gate \S+ vss } $text] [regexp -line {^Rgate_gcs gcs gcs_gate 0.61$} $text]
} -result {1 1}

test strap-both-sides {both orientations of a CS finger move onto the strap} -body {
    set text [annotated $netlist $report]
    list [regexp -line {^X1 d gcs_gate src_strap vss } $text] [regexp -line {^X5 src_strap gcs_gate d vss } $text] \
        [regexp -line {^Rstrap_src src_strap src 0.165$} $text]
} -result {1 1 1}

test strap-resistor-keeps-src {the array's resistor stays on src itself} -body {
    regexp -line {^X2 src n1 } [annotated $netlist $report]
} -result 1

test gate-other {a device on another gate net keeps its gate} -body {
    regexp -line {^X4 d vss vss vss } [annotated $netlist $report]
} -result 1

test gate-before-ends {the gate resistors stand inside the subcircuit} -body {
    set text [annotated $netlist $report]
    expr {[string first Rgate_vgcg $text] < [string first .ends $text]}
} -result 1

# bad input
test missing-head {a resistor width with no head count fails} -body {
    annotated $netlist [string map {{head w=6 contacts=17} {}} $report]
} -returnCodes error -match glob -result {no head count for w=6*}

test garbled-head {a garbled head line fails} -body {
    annotated $netlist [string map {contacts=47 contacts=4x7} $report]
} -returnCodes error -match glob -result {unreadable head line*}

test garbled-gate {a gate line with no number fails} -body {
    annotated $netlist [string map {ohm=0.61 ohm=} $report]
} -returnCodes error -match glob -result {unreadable gate line*}

test unused-gate {a gate net that no device has fails} -body {
    annotated $netlist "$report\ngate vcas ohm=0.3\n"
} -returnCodes error -match glob -result {no MOS gate on net vcas*}

test already-annotated {a resistor that already carries r fails} -body {
    annotated [string map {l=6.29 {l=6.29 r=6.5}} $netlist] $report
} -returnCodes error -match glob -result {a resistor already carries r*}

test garbled-strap {a strap line with no gate fails} -body {
    annotated $netlist [string map {{strap src gate=gcs} {strap src}} $report]
} -returnCodes error -match glob -result {unreadable strap line*}

test unused-strap {a strap whose devices have no terminal on the net fails} -body {
    annotated $netlist [string map {{strap src} {strap tail}} $report]
} -returnCodes error -match glob -result {no MOS with gate gcs has a terminal on tail}

test no-report {an empty report fails} -body {
    annotated $netlist ""
} -returnCodes error -match glob -result {the layout report has no head line}

cleanupTests
