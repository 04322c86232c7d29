* bias distribution
.subckt lna_bias vdd vss iref ena vbp vbpc vgcg vbcs vcas vbsf vgsf ifs

* 694 uA from VDD plus the 50 uA reference
* each replica follows a core size by the ratio beside it: change both together
* every leg on the IREF diode's gate has its own switch on ena; lna_pd pulls the rest
* junctions: a strip of 0.29 um a finger side, as this block will be drawn

* reference diode: 50 uA at about 0.75 V
* L = 4 um: its copies move 1.2 to 1.8 % from 1.62 to 1.98 V (2 to 3 % at L = 2)
XMDI iref iref vss vss sky130_fd_pr__nfet_01v8 W=32 L=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* NMOS copies, each with its EN switch in the drain
* switch: 7 mV at 50 uA, 0.1 nA off at ff_hot
* 50 uA: the PMOS mirror's reference leg
XMN1 n1 iref vss vss sky130_fd_pr__nfet_01v8 W=32 L=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XSN1 vbp ena n1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 25 uA: the PMOS cascode-bias leg
XMN3 n3 iref vss vss sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XSN3 vbpc ena n3 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 50 uA: vgsf
XMN2 n2 iref vss vss sky130_fd_pr__nfet_01v8 W=32 L=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XSN2 vgsf ena n2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS cascode mirror, 3.125 uA a finger
* source devices: standard Vt, L = 0.5 um, Vdsat 0.11 to 0.14 V
* cascodes: lvt, L = 0.35 um, Vdsat under 0.12 V; the CG and vbsf legs have only VDD - 1.3 V
* The reference's source device is standard Vt: with lvt there the reference lost saturation at
* ff_hot.
XMP0 p0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=0.5 nf=16 ad=7.25 as=8.156 pd=54.64 ps=61.47
XMPC0 vbp vbpc p0 vdd sky130_fd_pr__pfet_01v8_lvt W=70 L=0.35 nf=16 ad=10.15 as=11.42 pd=74.64 ps=83.97

* cascode bias: lvt diode over 6.9 kohm
* source devices sit at Vds = 0.17 V, just past Vdsat: legs move 2 to 4 % over the supply range
* 0.69 um, the generators' width: 13.48 um long for the same 6.9 kohm with its heads
XRVD vdd q vss sky130_fd_pr__res_high_po_0p69 L=13.48
XMPD vbpc vbpc q vdd sky130_fd_pr__pfet_01v8_lvt W=35 L=0.35 nf=8 ad=5.075 as=6.344 pd=37.32 ps=46.65

* vgcg: CG replica at 1:5, 168.75 uA (54 fingers of the mirror)
* eight CG fingers over 5 x R_SRC: same density, source level and resistor corner
* 1:5, not 1:8: vgcg's 9.4 pF charges from this leg alone; at 1:7 (122 uA) RFIN still moved
* when the fast-start ended, 499 ns to wake at ss_hot
* The CG's Vds (0.27 V at ss_cold, 1.62 V, under its cascode) is not copied: I_CG sits 5 % under
* 5 x I_rep and moves with the supply; the replica moves 2.4 to 3.1 %.
* 5 x R_SRC as five of its own 6 um segments, 17 contacts a head as in the core, so that every
* head follows the kit's contact resistance
XMP1 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=168.75 L=0.5 nf=54 ad=24.47 as=25.38 pd=184.4 ps=191.2
XMPC1 vgcg vbpc p1 vdd sky130_fd_pr__pfet_01v8_lvt W=236.25 L=0.35 nf=54 ad=34.26 as=35.52 pd=251.9 ps=261.2
XMCGR vgcg vgcg scg vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XRCGR1 scg scg1 sky130_fd_pr__res_generic_po W=6 L=66 r={2*sw_rcp1/17}
XRCGR2 scg1 scg2 sky130_fd_pr__res_generic_po W=6 L=66 r={2*sw_rcp1/17}
XRCGR3 scg2 scg3 sky130_fd_pr__res_generic_po W=6 L=66 r={2*sw_rcp1/17}
XRCGR4 scg3 scg4 sky130_fd_pr__res_generic_po W=6 L=66 r={2*sw_rcp1/17}
XRCGR5 scg4 vss sky130_fd_pr__res_generic_po W=6 L=66 r={2*sw_rcp1/17}
* bypass: 9.4 pF holds the CG gate at AC ground; drawn beside the CG's gate, not here
* The gate's reactance feeds the CG's input: 4.7 pF left S11 0.15 dB and NF 0.02 dB short.
* vgcg charges from the replica leg alone: at 18.8 pF RFIN still moved when the fast-start ended
* (481 ns to wake at ss_cold)
XCBG vss vgcg vss vss sky130_fd_pr__nfet_01v8 W=600 L=2 nf=60 ad=87 as=89.9 pd=617.4 ps=638

* vbcs: cascoded CS replica at 1:40, 200 uA
* five of the CS's 3.5 um fingers: a wider finger moves the ratio by the narrow-width effect
* three cascode fingers on vcas, so its drain sits where the CS's does
* source: 40 x Rdeg(c_nom), one array unit at 0.35 of its width with its switch on VDD
* R_B (lna_cs) carries no current; lna_pd shorts it at wake-up
XMP2 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=200 L=0.5 nf=64 ad=29 as=29.91 pd=218.6 ps=225.4
XMPC2 vbcs vbpc p2 vdd sky130_fd_pr__pfet_01v8_lvt W=280 L=0.35 nf=64 ad=40.6 as=41.87 pd=298.6 ps=307.9
XMCCR vbcs vcas dcr vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMCSR dcr vbcs scr vss sky130_fd_pr__nfet_01v8 W=17.5 L=0.15 nf=5 ad=3.045 as=3.045 pd=22.74 ps=22.74
* 16 contacts a 5.6 um head
XRDR scr ndr sky130_fd_pr__res_generic_po W=5.6 L=6.29 r={2*sw_rcp1/16}
XSDR ndr vdd vss vss sky130_fd_pr__nfet_01v8 W=35 L=0.15 nf=3 ad=6.767 as=6.767 pd=47.83 ps=47.83

* vcas: 100 uA into a cascode-density diode over 3 kohm
* vcas = Vgs + 0.3 V: CS and cascode each 170 mV out of triode at ss_hot
* A lower vcas cost 0.8 dB of S11 and 0.15 dB of NF; a native follower here moved the CS drain by
* its own Vgs over corners.
* 100 uA charges the 4.7 pF in 60 ns at wake-up
XMP3 p3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=32 ad=14.5 as=15.41 pd=109.3 ps=116.1
XMPC3 vcas vbpc p3 vdd sky130_fd_pr__pfet_01v8_lvt W=140 L=0.35 nf=32 ad=20.3 as=21.57 pd=149.3 ps=158.6
XMCV vcas vcas sv vss sky130_fd_pr__nfet_01v8 W=6.25 L=0.15 nf=1 ad=1.812 as=1.812 pd=13.08 ps=13.08
* 1.41 um, the generators' width: 12.0 um long for the same 3 kohm with its heads
XRCV sv vss vss sky130_fd_pr__res_high_po_1p41 L=12.0
* bypass: the cascode's Cgd couples the CS drain onto vcas
* 4.7 pF: 0.15 dB of CS-path loss (0.6 dB at 1 pF)
XCBC vss vcas vss vss sky130_fd_pr__nfet_01v8 W=300 L=2 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3

* vbsf: 100 uA into two fingers of the followers' sinks
* W = 1 um, L = 0.15 um a finger, as the sinks: 0.91 to 1.01 V of Vgs over the corners
* The sinks sit 0.1 to 0.7 V above this diode's Vds: each carries 1.74 mA at tt, not 1.5 mA.
* Two fingers, not one at 50 uA: a single 0.15 um^2 gate would move both sinks by about 8 % a sigma.
XMP4 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=32 ad=14.5 as=15.41 pd=109.3 ps=116.1
XMPC4 vbsf vbpc p4 vdd sky130_fd_pr__pfet_01v8_lvt W=140 L=0.35 nf=32 ad=20.3 as=21.57 pd=149.3 ps=158.6
XMSFB vbsf vbsf vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=0.58 ps=3.16
* 0.3 pF closes the line locally; the sinks' gates hang behind 40 kohm each
XCBS vss vbsf vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* vgsf = VDD - 0.39 V: 7.9 kohm carries 50 uA
* 0.33 to 0.46 V over corners; its noise is common to both followers
* 0.69 um, the generators' width: 15.55 um long for the same 7.9 kohm with its heads
XRGS vdd vgsf vss sky130_fd_pr__res_high_po_0p69 L=15.55
* bypass: 1.6 pF
XCGS vss vgsf vss vss sky130_fd_pr__nfet_01v8 W=100 L=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* fast-start timer current: 6.25 uA into lna_pd's capacitor
* comes up with the mirror, so the fast-start follows the bias slew, not a process RC
XMP5 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=6.25 L=0.5 nf=2 ad=0.9062 as=1.812 pd=6.83 ps=13.66
XMPC5 ifs vbpc p5 vdd sky130_fd_pr__pfet_01v8_lvt W=8.75 L=0.35 nf=2 ad=1.269 as=2.537 pd=9.33 ps=18.66

* wire loads to the core, until this block is drawn
* each line 300 um of 1 um met2 from the bias block to the core's bottom edge, about 0.1 fF/um
CWGCG vgcg vss 30f
CWBCS vbcs vss 30f
CWCAS vcas vss 30f
CWBSF vbsf vss 30f
CWGSF vgsf vss 30f
.ends lna_bias
