* core of two gate groups and one resistor width
.subckt osabalna_core vdd vss rfin outp outn
X1 outcs gcs_gate src vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15
X2 outcs gcs_gate src vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15
X3 vdd outcg sky130_fd_pr__res_generic_po w=6 l=49
X4 outcg vgcg_gate rfin vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
.ends osabalna_core
