# core carving tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] carve.tcl]

proc error_of {script} {
    if {[catch {uplevel 1 $script} msg]} {
        return $msg
    }
    return "no error"
}

# the lines of the carved subcircuit, comments left out
proc body {text} {
    lmap l [split [string trim $text] \n] {
        if {[string index $l 0] eq "*"} continue
        set l
    }
}

# a flat core as the extraction writes it
set flat {* core, extracted
.subckt osabalna_core vdd vss rfin outp outn vgcg gcs
X1 outcg vgcg_gate rfin vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X2 vdd outcg sky130_fd_pr__res_generic_po w=6 l=49 r=17.9
X3 outcg xsfp_g sky130_fd_pr__cap_mim_m3_1 l=27.3 w=27.3
Cw1 outcg xsfp_g 1.3e-13
Cw2 outcg vss 8.8e-15
X4 vdd xsfp_g_gate outp vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
X5 xcs_dcs gcs src vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15
X6 outcs vgcg xcs_dcs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X7 vdd outcs sky130_fd_pr__res_generic_po w=30 l=56 r=3.45
X8 outcs xsfn_g sky130_fd_pr__cap_mim_m3_1 l=27.3 w=27.3
X9 vdd xsfn_g_gate outn vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
Rgate_p xsfp_g xsfp_g_gate 5.17
Rgate_n xsfn_g xsfn_g_gate 5.17
.ends osabalna_core
}

# the same core as the schematic's hierarchy
set hier {* core, schematic
.subckt cg vdd vss rfin vgcg outcg
XM outcg vgcg rfin vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15
XR vdd outcg sky130_fd_pr__res_generic_po w=6 l=49
.ends cg
.subckt cs vdd vss gcs outcs src
XM dcs gcs src vss sky130_fd_pr__nfet_01v8 w=700 l=0.15
+ nf=200
XC outcs vss dcs vss sky130_fd_pr__nfet_01v8 w=500 l=0.15
XR vdd outcs sky130_fd_pr__res_generic_po w=30 l=56
.ends cs
.subckt sf vdd vss in out
XCF in g sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3 m=2
XM vdd g out vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.5
.ends sf
.subckt osabalna_core vdd vss rfin outp outn vgcg gcs
XCG vdd vss rfin vgcg outcg cg
XCS vdd vss gcs outcs src cs
XSFP vdd vss outcg outp sf
XSFN vdd vss outcs outn sf
.ends osabalna_core
}

test carve-1.1 {flat, followers alone: C_F and its wiring capacitance move to fin_p and fin_n, nothing else} -body {
    lassign [::osabalna::carve::cut $flat] text moved
    list $moved [body $text]
} -result {{outcg {X3 Cw1} outcs X8} {{.subckt osabalna_core_cut vdd vss rfin outp outn vgcg gcs outcg fin_p outcs fin_n} {X1 outcg vgcg_gate rfin vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15} {X2 vdd outcg sky130_fd_pr__res_generic_po w=6 l=49 r=17.9} {X3 fin_p xsfp_g sky130_fd_pr__cap_mim_m3_1 l=27.3 w=27.3} {Cw1 fin_p xsfp_g 1.3e-13} {Cw2 outcg vss 8.8e-15} {X4 vdd xsfp_g_gate outp vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5} {X5 xcs_dcs gcs src vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15} {X6 outcs vgcg xcs_dcs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15} {X7 vdd outcs sky130_fd_pr__res_generic_po w=30 l=56 r=3.45} {X8 fin_n xsfn_g sky130_fd_pr__cap_mim_m3_1 l=27.3 w=27.3} {X9 vdd xsfn_g_gate outn vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5} {Rgate_p xsfp_g xsfp_g_gate 5.17} {Rgate_n xsfn_g xsfn_g_gate 5.17} {.ends osabalna_core_cut}}}

test carve-1.2 {hierarchy: flattened with inner nets as INSTANCE_NET, then cut the same way} -body {
    lassign [::osabalna::carve::cut $hier] text moved
    list $moved [body $text]
} -result {{outcg XCF_xsfp outcs XCF_xsfn} {{.subckt osabalna_core_cut vdd vss rfin outp outn vgcg gcs outcg fin_p outcs fin_n} {XM_xcg outcg vgcg rfin vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15} {XR_xcg vdd outcg sky130_fd_pr__res_generic_po w=6 l=49} {XM_xcs xcs_dcs gcs src vss sky130_fd_pr__nfet_01v8 w=700 l=0.15 nf=200} {XC_xcs outcs vss xcs_dcs vss sky130_fd_pr__nfet_01v8 w=500 l=0.15} {XR_xcs vdd outcs sky130_fd_pr__res_generic_po w=30 l=56} {XCF_xsfp fin_p xsfp_g sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3 m=2} {XM_xsfp vdd xsfp_g outp vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.5} {XCF_xsfn fin_n xsfn_g sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3 m=2} {XM_xsfn vdd xsfn_g outn vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.5} {.ends osabalna_core_cut}}}

test carve-1.3 {the cut core's drains keep their own devices} -body {
    lassign [::osabalna::carve::cut $flat] text
    llength [lsearch -all -regexp [body $text] {^[^.]\S* .*\moutcg\M}]
} -result 3

# the cross-driven output stage as the annotated extraction writes it: feeds, gate resistors,
# each sink's drain through its bus to the opposite output
set cross {* core, extracted and annotated
.subckt osabalna_core vdd vss rfin outp outn vgcg gcs vbsf vgsf
X1 outcg vgcg_gate rfin vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X2 vdd outcg sky130_fd_pr__res_generic_po w=6 l=49 r=17.9
X3 xsfp_g_feed xsfp_g sky130_fd_pr__cap_mim_m3_1 l=27.3 w=27.3
X4 vdd xsfp_g_gate outp vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
X5 xsfp_gx_feed xsfp_gx sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X6 outn_sink xsfp_gx_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X7 net_1 vbsf vss sky130_fd_pr__res_high_po_0p69 l=16.5
X8 net_1 xsfp_gx vss sky130_fd_pr__res_high_po_0p69 l=16.5
X9 vgsf xsfp_g vss sky130_fd_pr__res_high_po_0p69 l=82.5
X10 xcs_dcs gcs src vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15
X11 outcs vgcg xcs_dcs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X12 vdd outcs sky130_fd_pr__res_generic_po w=30 l=56 r=3.45
X13 xsfn_g_feed xsfn_g sky130_fd_pr__cap_mim_m3_1 l=27.3 w=27.3
X14 vdd xsfn_g_gate outn vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
X15 xsfn_gx_feed xsfn_gx sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X16 outp_sink xsfn_gx_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw1 outcg xsfp_g 9.3e-15
Cw2 outcg xsfp_gx 2.7e-15
Cw3 outcg vss 1.1e-14
Cw4 outcg xsfn_gx 1e-16
Cw5 outcs outp 2e-16
Cw6 xsfp_g rfin 1e-16
Cw7 outcg outcs 1e-16
Rgate_xsfp_g xsfp_g xsfp_g_gate 6.9
Rgate_xsfp_gx xsfp_gx xsfp_gx_gate 14.4
Rgate_xsfn_g xsfn_g xsfn_g_gate 6.9
Rgate_xsfn_gx xsfn_gx xsfn_gx_gate 14.4
Rseries_outcg_cf outcg xsfp_g_feed 0.66
Rseries_outcg_cx outcg xsfp_gx_feed 0.78
Rseries_outcs_cf outcs xsfn_g_feed 0.66
Rseries_outcs_cx outcs xsfn_gx_feed 0.78
Rseries_outn_sink outn outn_sink 18.5
Rseries_outp_sink outp outp_sink 15.2
.ends osabalna_core
}

# the schematic's cross-driven cells, with a cascode over the CG inside its stage
set cascode {* core, schematic
.subckt cg vdd vss rfin vgcg outcg
XM d vgcg rfin vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15
XK outcg vdd d vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15
XR vdd outcg sky130_fd_pr__res_generic_po w=6 l=49
.ends cg
.subckt cs vdd vss gcs outcs src
XM dcs gcs src vss sky130_fd_pr__nfet_01v8 w=700 l=0.15
XC outcs vss dcs vss sky130_fd_pr__nfet_01v8 w=500 l=0.15
XR vdd outcs sky130_fd_pr__res_generic_po w=30 l=56
.ends cs
.subckt sf vdd vss in out xout vbsf vgsf
XCF in g sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3 m=2
XRG vgsf g vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=82.5
XM vdd g out vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.5
XCX in gx sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRX vbsf gx vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=82.5
XMSK xout gx vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=30
.ends sf
.subckt osabalna_core vdd vss rfin outp outn vgcg gcs vbsf vgsf
XCG vdd vss rfin vgcg outcg cg
XCS vdd vss gcs outcs src cs
XSFP vdd vss outcg outp outn vbsf vgsf sf
XSFN vdd vss outcs outn outp vbsf vgsf sf
.ends osabalna_core
}

test carve-1.4 {cross-driven, flat: both feeds and a drain's wiring to either cell or output move, nothing else} -body {
    lassign [::osabalna::carve::cut $cross] text moved
    set lines [body $text]
    list $moved [lsearch -all -inline -regexp $lines {\mfin_[pn]\M}] \
        [lsearch -all -inline -regexp $lines {^(Cw3|Cw5|Cw6|Cw7|X7|X9) }]
} -result {{outcg {Cw1 Cw2 Cw4 Rseries_outcg_cf Rseries_outcg_cx} outcs {Cw5 Rseries_outcs_cf Rseries_outcs_cx}} {{.subckt osabalna_core_cut vdd vss rfin outp outn vgcg gcs vbsf vgsf outcg fin_p outcs fin_n} {Cw1 fin_p xsfp_g 9.3e-15} {Cw2 fin_p xsfp_gx 2.7e-15} {Cw4 fin_p xsfn_gx 1e-16} {Cw5 fin_n outp 2e-16} {Rseries_outcg_cf fin_p xsfp_g_feed 0.66} {Rseries_outcg_cx fin_p xsfp_gx_feed 0.78} {Rseries_outcs_cf fin_n xsfn_g_feed 0.66} {Rseries_outcs_cx fin_n xsfn_gx_feed 0.78}} {{X7 net_1 vbsf vss sky130_fd_pr__res_high_po_0p69 l=16.5} {X9 vgsf xsfp_g vss sky130_fd_pr__res_high_po_0p69 l=82.5} {Cw3 outcg vss 1.1e-14} {Cw5 fin_n outp 2e-16} {Cw6 xsfp_g rfin 1e-16} {Cw7 outcg outcs 1e-16}}}

test carve-1.5 {cross-driven cells and a cascode inside the CG: C_F and C_X move, the cascode stays} -body {
    lassign [::osabalna::carve::cut $cascode] text moved
    set lines [body $text]
    list $moved [lsearch -all -inline -regexp $lines {\m(fin_[pn]|outcg)\M}]
} -result {{outcg {XCF_xsfp XCX_xsfp} outcs {XCF_xsfn XCX_xsfn}} {{.subckt osabalna_core_cut vdd vss rfin outp outn vgcg gcs vbsf vgsf outcg fin_p outcs fin_n} {XK_xcg outcg vdd xcg_d vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15} {XR_xcg vdd outcg sky130_fd_pr__res_generic_po w=6 l=49} {XCF_xsfp fin_p xsfp_g sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3 m=2} {XCX_xsfp fin_p xsfp_gx sky130_fd_pr__cap_mim_m3_1 w=20 l=20} {XCF_xsfn fin_n xsfn_g sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3 m=2} {XCX_xsfn fin_n xsfn_gx sky130_fd_pr__cap_mim_m3_1 w=20 l=20}}}

test carve-1.6 {the output stage is found from the outputs, not from the gates' names} -body {
    set t [string map {xsfp_g x_a xsfn_g x_b} $cross]
    lassign [::osabalna::carve::cut $t] text moved
    set moved
} -result {outcg {Cw1 Cw2 Cw4 Rseries_outcg_cf Rseries_outcg_cx} outcs {Cw5 Rseries_outcs_cf Rseries_outcs_cx}}

test carve-1.7 {a sink whose bus is cut from its output is no longer the output stage: its C_X stays} -body {
    set t [string map {{Rseries_outn_sink outn outn_sink} {Rseries_outn_sink vss outn_sink}} $cross]
    lassign [::osabalna::carve::cut $t] text moved
    set moved
} -result {outcg {Cw1 Cw4 Rseries_outcg_cf} outcs {Cw5 Rseries_outcs_cf Rseries_outcs_cx}}

test carve-2.1 {a netlist without the core fails} -body {
    error_of {::osabalna::carve::cut [string map {osabalna_core other_core} $flat]}
} -result {carve: the netlist holds no subcircuit osabalna_core}

test carve-2.2 {a core without the expected nets fails, naming them} -body {
    error_of {::osabalna::carve::cut [string map {outcg drain_p outn out_n} $flat]}
} -result {carve: osabalna_core has no net outcg, outn: it is not the core the block decks expect}

test carve-2.3 {a follower not coupled to its drain fails} -body {
    set t [string map {{X3 outcg xsfp_g} {X3 outcg vss} {Cw1 outcg xsfp_g} {Cw1 outcg vss}} $flat]
    error_of {::osabalna::carve::cut $t}
} -result {carve: no device of osabalna_core joins outcg to the output stage (outp and outn and what reaches them)}

test carve-2.4 {a core that already has the new net fails} -body {
    error_of {::osabalna::carve::cut [string map {{Cw2 outcg vss} {Cw2 outcg fin_p}} $flat]}
} -result {carve: osabalna_core already has a net fin_p}

test carve-2.5 {a drain left with nothing but the follower fails} -body {
    set t [string map {{X1 outcg } {X1 n1 } {X2 vdd outcg } {X2 vdd n2 } {Cw2 outcg vss} {Cw2 n3 vss}} $flat]
    error_of {::osabalna::carve::cut $t}
} -result {carve: outcg is left with no device after the cut}

test carve-2.6 {an unknown element kind fails} -body {
    error_of {::osabalna::carve::cut [string map {{Cw2 outcg vss 8.8e-15} {Q1 outcg vss vss npn}} $flat]}
} -result {carve: element "Q1" is of a kind the carve does not handle}

test carve-2.7 {a subcircuit with no .ends fails} -body {
    error_of {::osabalna::carve::cut [string map {.ends {}} $flat]}
} -result {carve: subcircuit osabalna_core has no .ends}

test carve-2.8 {an instance with the wrong node count fails} -body {
    error_of {::osabalna::carve::cut [string map {{XSFN vdd vss outcs outn sf} {XSFN vdd vss outcs sf}} $hier]}
} -result {carve: XSFN connects 3 nodes to sf, which has 4 ports}

cleanupTests
