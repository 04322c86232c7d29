* osabalna: top cell. Pin order fixed by the architecture (section 2).
* The core's en port (the array's base units) takes the EN pin directly; lna_pd buffers EN for the
* bias (ena, enb). ifs is the fast-start timer's current, from the bias mirror into lna_pd.
.subckt osabalna vdd vss rfin outp outn iref en trim0 trim1 trim2 trim3
Xcore vdd vss rfin outp outn en vgcg vbcs vcas gcs vbsf vgsf trim0 trim1 trim2 trim3 osabalna_core
Xbias vdd vss iref ena vbp vbpc vgcg vbcs vcas vbsf vgsf ifs lna_bias
Xpd vdd vss en ena enb vbp vbpc vgcg vbcs vcas vbsf gcs ifs lna_pd
.ends osabalna
