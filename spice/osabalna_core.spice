* osabalna_core: the drawn core: CG and CS stages, the degeneration array and the two followers.
* OUTP follows the CG path (in phase with RFIN), OUTN the CS path (inverted).
* The cwl_* capacitors are estimated wire loads on the RF nodes; they go when the core is drawn
* and its extraction takes their place.
.subckt osabalna_core vdd vss rfin outp outn en vgcg vbcs vcas gcs vbsf vgsf trim0 trim1 trim2 trim3
XCG vdd vss rfin vgcg outcg lna_cg
XCS vdd vss rfin vbcs vcas gcs outcs src lna_cs
XDEG src vss en trim0 trim1 trim2 trim3 lna_degen
XSFP vdd vss outcg outp vbsf vgsf lna_sf
XSFN vdd vss outcs outn vbsf vgsf lna_sf
* Wire-load estimates: RFIN runs from the pin to the CG source and C_C (about 60 um of met3);
* each drain to its follower's C_F (about 40 um); the CS source strap is wide (star, R10).
cwl_rfin rfin vss 20f
cwl_outcg outcg vss 10f
cwl_outcs outcs vss 10f
cwl_gcs gcs vss 10f
cwl_src src vss 30f
cwl_outp outp vss 10f
cwl_outn outn vss 10f
.ends osabalna_core
