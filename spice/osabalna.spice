* osabalna top
.subckt osabalna vdd vss rfin outp outn iref en trim0 trim1 trim2 trim3

* the array's base units take EN directly; lna_pd buffers it for the bias
Xcore vdd vss rfin outp outn en vgcg vbcs vcas gcs vbsf vgsf trim0 trim1 trim2 trim3 osabalna_core
Xbias vdd vss iref ena vbp vbpc vgcg vbcs vcas vbsf vgsf ifs lna_bias
Xpd vdd vss en ena enb vbp vbpc vgcg vbcs vcas vbsf gcs ifs lna_pd
.ends osabalna
