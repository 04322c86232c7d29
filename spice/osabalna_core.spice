* osabalna core
.subckt osabalna_core vdd vss rfin outp outn en vgcg vbcs vcas gcs vbsf vgsf trim0 trim1 trim2 trim3
XCG vdd vss rfin vgcg outcg lna_cg
XCS vdd vss rfin vbcs vcas gcs outcs src lna_cs
XDEG src vss en trim0 trim1 trim2 trim3 lna_degen
* each follower's sink drives the opposite output
XSFP vdd vss outcg outp outn vbsf vgsf lna_sf
XSFN vdd vss outcs outn outp vbsf vgsf lna_sf

* outcs pad to vdd: the CG's drain, under its cascode, lags the CS's without it
XCPAD outcs vdd sky130_fd_pr__cap_mim_m3_1 W=10.2 L=10.2
.ends osabalna_core
