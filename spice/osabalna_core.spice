* osabalna core
.subckt osabalna_core vdd vss rfin outp outn en vgcg vbcs vcas gcs vbsf vgsf trim0 trim1 trim2 trim3
XCG vdd vss rfin vgcg outcg lna_cg
XCS vdd vss rfin vbcs vcas gcs outcs src lna_cs
XDEG src vss en trim0 trim1 trim2 trim3 lna_degen
XSFP vdd vss outcg outp vbsf vgsf lna_sf
XSFN vdd vss outcs outn vbsf vgsf lna_sf

* outcs pad: 60 fF to vdd, so the drains' time constants agree
XCPAD outcs vdd sky130_fd_pr__cap_mim_m3_1 W=5.3 L=5.3
.ends osabalna_core
