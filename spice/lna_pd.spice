* power-down and wake-up
.subckt lna_pd vdd vss en ena enb vbp vbpc vgcg vbcs vcas vbsf gcs ifs

* EN low: PMOS gates to VDD, bias lines to VSS, no DC path but leakage
* EN high: the CS gate is tied to vbcs until RFIN has settled (fast-start)
* The CG lifts RFIN by about 0.45 V as it turns on, and C_C carries that step onto the CS gate,
* whose own return through R_B takes about 250 ns.
* Logic PMOS are L >= 0.5 um: at 0.15 um a 1 um pfet leaks 40 nA at ff_hot.
* junctions: a strip of 0.29 um a finger side, as this block will be drawn

* EN buffer: ena and its inverse enb
* a few ns each into three leg switches, two pull-ups and four pull-downs
XI1p enb1 en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1n enb1 en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2p ena enb1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI2n ena enb1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI3p enb ena vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI3n enb ena vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down pulls
* strength matters only on entering power-down; each leaks under 0.2 nA at ff_hot
XPU1 vbp ena vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPU2 vbpc ena vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD1 vgcg enb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD2 vbcs enb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD3 vcas enb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD4 vbsf enb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* timer: Ct = 1.15 pF charged by ifs, 6.25 uA
* reset while EN is low; XT1 trips near 0.75 V
* the fast-start ends 140 to 185 ns after the EN edge, 30 to 60 ns after RFIN settles
XCT ifs vss sky130_fd_pr__cap_mim_m3_1 W=24 L=24
XRST ifs enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1p tx ifs vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1n tx ifs vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2p ty tx vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2n ty tx vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fs = ena AND NOT ty
* Long, weak stages from here on: a fast edge kicked the CS gate by 0.7 mV through the switches'
* overlap, a 1.2 dB dip of one output cycle at -40 dBm. Now the gates move over 10 to 30 ns.
XN1p fsm enb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2p fs ty fsm vdd sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1n fs enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2n fs ty vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1p fsa fs vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF1n fsa fs vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* fsn: NMOS switch gate, falling through 0.42/4 um
XF2p fsn fsa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2n fsn fsa vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* fsp: PMOS switch gate, rising through 1/2 um
XF3p fsp fs vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF3n fsp fs vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fast-start switch, vbcs to gcs
* the CS gate sits at 0.8 to 0.9 V: lvt halves
* 20 um each, 1 kohm at ss_cold: the CS gate follows vbcs within 16 ns, inside the 140 ns the
* fast-start lasts; 100 um halves put 35 fF more on gcs, which C_C carries to RFIN
* gcs on the drain side: the fewer strips of diffusion
XFSN gcs fsn vbcs vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XFSP gcs fsp vbcs vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* wire loads, until this block is drawn
* the switches sit at the CS gate: 20 um of met3 strap from their drains to gcs
CWGCS gcs vss 2f
* fsn, fsp and the vbcs feed run 300 um of 1 um met2 from the timer to the switches
CWFSN fsn vss 30f
CWFSP fsp vss 30f
CWFBC vbcs vss 30f
.ends lna_pd
