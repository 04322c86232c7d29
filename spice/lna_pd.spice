* lna_pd: power-down and wake-up. EN is buffered into ena (on when high) and enb (its inverse).
* EN low: the PMOS mirror gates (vbp, vbpc) go to VDD, vgcg, vbcs, vcas and vbsf to VSS; lna_bias
* opens every leg on the IREF diode's gate and the core opens its base units (its en port): no DC
* path is left but leakage (R7). EN high: the lines come up from IREF-derived currents, and the CS
* gate is tied to vbcs (fast-start) until RFIN has settled (R8): when the CG turns on it lifts RFIN
* by about 0.45 V, and C_C would carry that step onto the CS gate, whose own return through R_B is
* slow (R_B·C_C about 250 ns). The fast-start's length is Ct·Vt/I from an IREF-derived current
* (ifs, from lna_bias) charging Ct, so it follows the bias slew rather than a process RC.
* Logic PMOS here are L >= 0.5 um: at L = 0.15 um a 1 um pfet_01v8 leaks 40 nA at ff_hot, Vgs = 0.
.subckt lna_pd vdd vss en ena enb vbp vbpc vgcg vbcs vcas vbsf gcs ifs

* --- EN buffer. ena drives three leg switches (lna_bias) and two pull-ups, enb four pull-downs and
* the timer's reset: a few ns each, small against the bias.
XI1p enb1 en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5
XI1n enb1 en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XI2p ena enb1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5
XI2n ena enb1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
XI3p enb ena vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5
XI3n enb ena vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15

* --- Power-down pulls. Their strength matters only for entering power-down (microseconds there);
* off, each leaks below 0.2 nA at ff_hot.
XPU1 vbp ena vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5
XPU2 vbpc ena vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5
XPD1 vgcg enb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
XPD2 vbcs enb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
XPD3 vcas enb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
XPD4 vbsf enb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15

* --- Timer. Ct = 1.15 pF MIM (24 um square at 2 fF/um^2), held at VSS while EN is low, charged by
* ifs (6.25 uA) once the mirror is up; the inverter XT1 trips near 0.75 V: the fast-start ends 140
* to 185 ns after the EN edge over the corners, 30 to 60 ns after RFIN is within 2 mV of its level.
XCT ifs vss sky130_fd_pr__cap_mim_m3_1 W=24 L=24
XRST ifs enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XT1p tx ifs vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5
XT1n tx ifs vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XT2p ty tx vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5
XT2n ty tx vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
* fs = ena AND NOT ty: high from the EN edge until Ct trips. From here on every stage is long and
* weak: a fast edge near the switch kicked the CS gate by 0.7 mV through the switches' overlap and
* read as a 1.2 dB dip of one cycle of the 915 MHz output at -40 dBm (design notes). With these
* drivers the switch gates move over 10 to 30 ns and the output moves by under 0.35 dB.
XN1p fsm enb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2
XN2p fs ty fsm vdd sky130_fd_pr__pfet_01v8 W=1 L=2
XN1n fs enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2
XN2n fs ty vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2
XF1p fsa fs vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2
XF1n fsa fs vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2
* fsn: the NMOS switch's gate, falling through a 0.42/4 um pull-down at the end.
XF2p fsn fsa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5
XF2n fsn fsa vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4
* fsp: the PMOS switch's gate, rising through a 1/2 um pull-up at the end.
XF3p fsp fs vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2
XF3n fsp fs vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15

* --- Fast-start switch, vbcs to gcs, bypassing R_B. The CS gate sits at 0.8 to 0.9 V: with 1.62 V
* on its gate a standard nfet has barely 0.1 V of overdrive there, so both halves are lvt and
* 100 um wide: 210 ohm at ss_cold (23 ohm at tt), so the CS gate follows vbcs within 3 ns.
XFSN vbcs fsn gcs vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.15 nf=10
XFSP vbcs fsp gcs vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=0.35 nf=10
.ends lna_pd
