* osabalna core
.subckt osabalna_core vdd vss rfin outp outn en vgcg vbcs vcas gcs vbsf vgsf trim0 trim1 trim2 trim3
XCG vdd vss rfin vgcg outcg lna_cg
XCS vdd vss rfin vbcs vcas gcs outcs src lna_cs
XDEG src vss en trim0 trim1 trim2 trim3 lna_degen
* each follower's sink drives the opposite output
XSFP vdd vss outcg outp outn vbsf vgsf lna_sf
XSFN vdd vss outcs outn outp vbsf vgsf lna_sf

* no outcs pad: with the sinks' gates on the drains their time constants agree within 3 ps
.ends osabalna_core
