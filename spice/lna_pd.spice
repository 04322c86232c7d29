* power-down and wake-up
.subckt lna_pd vdd vss en ena enb vbp vbpc vgcg vbcs vcas vbsf gcs ifs

* EN low: PMOS gates to VDD, bias lines to VSS, no DC path but leakage
* EN high: the CS gate is tied to vbcs until RFIN has settled (fast-start)
* The CG lifts RFIN by about 0.45 V as it turns on, and C_C carries that step onto the CS gate,
* whose own return through R_B takes about 250 ns.
* Logic PMOS are L >= 0.5 um: at 0.15 um a 1 um pfet leaks 40 nA at ff_hot.

* EN buffer: ena and its inverse enb
* a few ns each into three leg switches, two pull-ups and four pull-downs
XI1p enb1 en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5
XI1n enb1 en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XI2p ena enb1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5
XI2n ena enb1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
XI3p enb ena vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5
XI3n enb ena vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15

* power-down pulls
* strength matters only on entering power-down; each leaks under 0.2 nA at ff_hot
XPU1 vbp ena vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5
XPU2 vbpc ena vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5
XPD1 vgcg enb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
XPD2 vbcs enb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
XPD3 vcas enb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
XPD4 vbsf enb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15

* timer: Ct = 1.15 pF charged by ifs, 6.25 uA
* reset while EN is low; XT1 trips near 0.75 V
* the fast-start ends 140 to 185 ns after the EN edge, 30 to 60 ns after RFIN settles
XCT ifs vss sky130_fd_pr__cap_mim_m3_1 W=24 L=24
XRST ifs enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XT1p tx ifs vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5
XT1n tx ifs vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XT2p ty tx vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5
XT2n ty tx vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15

* fs = ena AND NOT ty
* Long, weak stages from here on: a fast edge kicked the CS gate by 0.7 mV through the switches'
* overlap, a 1.2 dB dip of one output cycle at -40 dBm. Now the gates move over 10 to 30 ns.
XN1p fsm enb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2
XN2p fs ty fsm vdd sky130_fd_pr__pfet_01v8 W=1 L=2
XN1n fs enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2
XN2n fs ty vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2
XF1p fsa fs vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2
XF1n fsa fs vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2
* fsn: NMOS switch gate, falling through 0.42/4 um
XF2p fsn fsa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5
XF2n fsn fsa vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4
* fsp: PMOS switch gate, rising through 1/2 um
XF3p fsp fs vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2
XF3n fsp fs vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15

* fast-start switch, vbcs to gcs
* the CS gate sits at 0.8 to 0.9 V: lvt halves, 100 um each
* 210 ohm at ss_cold, 23 ohm at tt: the CS gate follows vbcs within 3 ns
XFSN vbcs fsn gcs vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.15 nf=10
XFSP vbcs fsp gcs vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=0.35 nf=10
.ends lna_pd
