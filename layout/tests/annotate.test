# annotation tests
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] annotate.tcl]

set report {
unit_count = 23
head w=16 contacts=47
head w=6 contacts=17
head w=30 contacts=88
gate gcs ohm=0.61
gate vgcg ohm=4.2
gate vdd ohm=32.1
strap src gate=gcs ohm=0.165
port rfin ohm=0.45
series rfin cg gate=vgcg ohm=0.23
series rfin rsrc to=vss model=sky130_fd_pr__res_generic_po ohm=0.22
series rfin cc to=gcs model=sky130_fd_pr__cap_mim_m3_1 ohm=0.75
series outcg cf to=g1 model=sky130_fd_pr__cap_mim_m3_1 node=g1_feed ohm=0.66
series outcs cf to=g2 model=sky130_fd_pr__cap_mim_m3_1 ohm=0.57
series outcg cx to=gx1 model=sky130_fd_pr__cap_mim_m3_1 node=gx1_feed ohm=0.78
series outcs cx to=gx2 model=sky130_fd_pr__cap_mim_m3_1 ohm=0.81
series outn sink gate=gx1 ohm=18.5
series outp sink gate=gx2 ohm=15.2
gate gx1 ohm=14.4
gate gx2 ohm=14.4
series vdd rcg to=outcg model=sky130_fd_pr__res_generic_po ohm=0.012
series vdd rcs to=outcs model=sky130_fd_pr__res_generic_po ohm=0.047
series vss array gate=en,trim0,trim1,trim2,trim3 ohm=0.127
}

set netlist {* core, extracted by Magic
.subckt core gcs vgcg src vss rfin outcg outcs vdd en trim0 outp outn
X0 outcg vgcg rfin vss sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5 as=0.8 ps=5 w=5 l=0.15
X1 d gcs src vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5 as=0.8 ps=5 w=4 l=0.15
X5 src gcs d vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5 as=0.8 ps=5 w=4 l=0.15
X2 src n1 sky130_fd_pr__res_generic_po w=16 l=6.29
X3 vss rfin sky130_fd_pr__res_generic_po w=6 l=41.3
X4 d vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 rfin gcs sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 gcs rfin sky130_fd_pr__cap_mim_m3_1 l=5 w=10
X8 outcg g1 sky130_fd_pr__cap_mim_m3_1 l=20 w=20 m=2
X9 outcs g2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X10 outcs vdd sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X11 vdd outcs sky130_fd_pr__res_generic_po w=30 l=56
X12 vdd outcg sky130_fd_pr__res_generic_po w=6 l=49
X13 n1 en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
X14 vss trim0 n2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
X15 n3 vgcg vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
X16 outcg gx1 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X17 outn gx1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X18 vss gx1 outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X19 gx2 outcs sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X20 outp gx2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X21 outp outcg outn vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
X22 outcg vdd dcg vss sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5 as=0.8 ps=5 w=5 l=0.15
C0 gcs vss 1e-15
Cw1 gcs rfin 2e-14
Cw2 g1 outcg 1e-13
Cw3 outcs g2 9e-15
Cw4 vdd outcs 4e-15
Cw6 outcg gx1 4e-14
Cw7 gx2 outcs 4e-14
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

test gate-cascode {the CG's cascode, its gate on vdd, moves behind its gate resistor} -body {
    set text [annotated $netlist $report]
    list [regexp -line {^X22 outcg vdd_gate dcg vss } $text] [regexp -line {^Rgate_vdd vdd vdd_gate 32.1$} $text]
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

test port-rfin {the CG source and R_SRC sit behind the RFIN strap and the CG's tap} -body {
    set text [annotated $netlist $report]
    list [regexp -line {^X0 outcg vgcg_gate rfin_cg vss } $text] [regexp -line {^X3 vss rfin_rsrc } $text] \
        [regexp -line {^Rport_rfin rfin rfin_in 0.45$} $text] \
        [regexp -line {^Rseries_rfin_cg rfin_in rfin_cg 0.23$} $text] \
        [regexp -line {^Rseries_rfin_rsrc rfin_in rfin_rsrc 0.22$} $text]
} -result {1 1 1 1 1}

test series-coupling {C_C's top plates sit behind the band from the RFIN strap, either order} -body {
    set text [annotated $netlist $report]
    list [regexp -line {^X6 rfin_cc gcs } $text] [regexp -line {^X7 gcs rfin_cc } $text] \
        [regexp -line {^Rseries_rfin_cc rfin_in rfin_cc 0.75$} $text]
} -result {1 1 1}

test series-feeds {each C_F sits behind its own feed from its drain, on a named node or a made one} -body {
    set text [annotated $netlist $report]
    list [regexp -line {^X8 g1_feed g1 } $text] [regexp -line {^X9 outcs_cf g2 } $text] \
        [regexp -line {^Rseries_outcg_cf outcg g1_feed 0.66$} $text] \
        [regexp -line {^Rseries_outcs_cf outcs outcs_cf 0.57$} $text]
} -result {1 1 1 1}

test series-cross-feeds {each C_X sits behind its own feed from its drain, apart from C_F's} -body {
    set text [annotated $netlist $report]
    list [regexp -line {^X16 gx1_feed gx1 } $text] [regexp -line {^X19 gx2 outcs_cx } $text] \
        [regexp -line {^Rseries_outcg_cx outcg gx1_feed 0.78$} $text] \
        [regexp -line {^Rseries_outcs_cx outcs outcs_cx 0.81$} $text] \
        [regexp -line {^X8 g1_feed g1 } $text]
} -result {1 1 1 1 1}

test series-cross-buses {each sink's drain sits behind its bus, both orientations; its source stays} -body {
    set text [annotated $netlist $report]
    list [regexp -line {^X17 outn_sink gx1_gate vss vss } $text] \
        [regexp -line {^X18 vss gx1_gate outn_sink vss } $text] \
        [regexp -line {^X20 outp_sink gx2_gate vss vss } $text] \
        [regexp -line {^Rseries_outn_sink outn outn_sink 18.5$} $text] \
        [regexp -line {^Rseries_outp_sink outp outp_sink 15.2$} $text] \
        [regexp -line {^Rgate_gx1 gx1 gx1_gate 14.4$} $text]
} -result {1 1 1 1 1 1}

test series-cross-follower {a follower on the outputs keeps its terminals: only the sinks move} -body {
    regexp -line {^X21 outp outcg outn vss } [annotated $netlist $report]
} -result 1

test series-taps {the load resistors' vdd heads sit behind their taps, the pad does not} -body {
    set text [annotated $netlist $report]
    list [regexp -line {^X11 vdd_rcs outcs } $text] [regexp -line {^X12 vdd_rcg outcg } $text] \
        [regexp -line {^X10 outcs vdd } $text] [regexp -line {^Rseries_vdd_rcs vdd vdd_rcs 0.047$} $text]
} -result {1 1 1 1}

test series-return {the array's switches return through the via field, both orientations} -body {
    set text [annotated $netlist $report]
    list [regexp -line {^X13 n1 en vss_array vss } $text] [regexp -line {^X14 vss_array trim0 n2 vss } $text] \
        [regexp -line {^X15 n3 vgcg_gate vss vss } $text] [regexp -line {^Rseries_vss_array vss vss_array 0.127$} $text]
} -result {1 1 1 1}

# a lumped capacitance of the annotated netlist, in fF
proc cap_ff {text name} {
    if {![regexp -line "^$name \\S+ \\S+ (\\S+)\$" $text -> c]} { error "no capacitor $name" }
    return [expr {$c * 1e15}]
}

test overlap-coupling {150 um2 of MIM take 12.60 fF out of 20 fF, the plates in either order} -body {
    expr {abs([cap_ff [annotated $netlist $report] Cw1] - 7.3955) < 0.001}
} -result 1

test overlap-multiplier {two 20 um units by m=2 take 67.22 fF out of 100 fF} -body {
    expr {abs([cap_ff [annotated $netlist $report] Cw2] - 32.776) < 0.001}
} -result 1

test overlap-cross {a 20 um C_X takes 33.61 fF out of 40 fF, the plates in either order} -body {
    set text [annotated $netlist $report]
    list [expr {abs([cap_ff $text Cw6] - 6.388) < 0.001}] [expr {abs([cap_ff $text Cw7] - 6.388) < 0.001}]
} -result {1 1}

test overlap-each-pair {each MIM's overlap leaves its own pair: 0.597 and 0.975 fF} -body {
    set text [annotated $netlist $report]
    list [expr {abs([cap_ff $text Cw3] - 0.597) < 0.001}] [expr {abs([cap_ff $text Cw4] - 0.975) < 0.001}] \
        [expr {abs([cap_ff $text C0] - 1.0) < 1e-6}]
} -result {1 1 1}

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

test missing-port {a report without the RFIN strap fails} -body {
    annotated $netlist [string map {{port rfin ohm=0.45} {}} $report]
} -returnCodes error -match glob -result {the layout report has no port line for rfin}

test missing-gate {a report without the cascode's gate fails} -body {
    annotated $netlist [string map {{gate vdd ohm=32.1} {}} $report]
} -returnCodes error -match glob -result {the layout report has no gate line for vdd}

test missing-series {a report without the array's return fails} -body {
    annotated $netlist [string map {{series vss array} {# vss array}} $report]
} -returnCodes error -match glob -result {the layout report has no series line for vss array}

test missing-cross-bus {a report without a sink's bus fails} -body {
    annotated $netlist [string map {{series outp sink} {# outp sink}} $report]
} -returnCodes error -match glob -result {the layout report has no series line for outp sink}

test missing-cross-feed {a report without a C_X feed fails} -body {
    annotated $netlist [string map {{series outcg cx} {# outcg cx}} $report]
} -returnCodes error -match glob -result {the layout report has no series line for outcg cx}

test cross-bus-no-sink {a sink's bus whose gate net no MOS has fails} -body {
    annotated $netlist [string map {{series outp sink gate=gx2} {series outp sink gate=gx3}} $report]
} -returnCodes error -match glob -result {no device for the series piece outp sink*}

test garbled-series {a series line with a garbled value fails} -body {
    annotated $netlist [string map {ohm=0.66 ohm=0.6.6} $report]
} -returnCodes error -match glob -result {unreadable series line*}

test garbled-series-model {a series line to a net without its model fails} -body {
    annotated $netlist [string map {{to=g2 model=sky130_fd_pr__cap_mim_m3_1} to=g2} $report]
} -returnCodes error -match glob -result {unreadable series line*}

test garbled-port {a port line without a value fails} -body {
    annotated $netlist [string map {{port rfin ohm=0.45} {port rfin ohm=}} $report]
} -returnCodes error -match glob -result {unreadable port line*}

test port-no-device {a port strap with nothing behind it fails} -body {
    annotated $netlist "$report\nport vgsf ohm=0.2\n"
} -returnCodes error -match glob -result {no device terminal on port net vgsf}

test series-no-device {a series piece that no device has fails} -body {
    annotated $netlist [string map {to=g2 to=g3} $report]
} -returnCodes error -match glob -result {no device for the series piece outcs cf*}

test overlap-no-capacitor {a MIM whose plates have no lumped capacitor fails} -body {
    annotated [string map {{Cw3 outcs g2 9e-15} {}} $netlist] $report
} -returnCodes error -match glob -result {no lumped capacitor between g2 and outcs*}

test overlap-too-large {an overlap larger than the lumped capacitor fails} -body {
    annotated [string map {{Cw3 outcs g2 9e-15} {Cw3 outcs g2 8e-15}} $netlist] $report
} -returnCodes error -match glob -result {the MIM overlap exceeds the capacitance*}

test overlap-garbled {a garbled lumped capacitance fails} -body {
    annotated [string map {{Cw3 outcs g2 9e-15} {Cw3 outcs g2 9f}} $netlist] $report
} -returnCodes error -match glob -result {unreadable capacitance*}

test overlap-twice {two lumped capacitors between one MIM's plates fail} -body {
    annotated [string map {{Cw3 outcs g2 9e-15} "Cw3 outcs g2 9e-15\nCw5 g2 outcs 1e-15"} $netlist] $report
} -returnCodes error -match glob -result {two lumped capacitors between*}

cleanupTests
