* bias distribution
.subckt lna_bias vdd vss iref ena vbp vbpc vgcg vbcs vcas vbsf vgsf ifs

* 631 uA from VDD plus the 50 uA reference
* each replica follows a core size by the ratio beside it: change both together
* every leg on the IREF diode's gate has its own switch on ena; lna_pd pulls the rest

* reference diode: 50 uA at about 0.75 V
* L = 4 um: its copies move 1.2 to 1.8 % from 1.62 to 1.98 V (2 to 3 % at L = 2)
XMDI iref iref vss vss sky130_fd_pr__nfet_01v8 W=32 L=4 nf=4

* NMOS copies, each with its EN switch in the drain
* switch: 7 mV at 50 uA, 0.1 nA off at ff_hot
* 50 uA: the PMOS mirror's reference leg
XMN1 n1 iref vss vss sky130_fd_pr__nfet_01v8 W=32 L=4 nf=4
XSN1 vbp ena n1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
* 25 uA: the PMOS cascode-bias leg
XMN3 n3 iref vss vss sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2
XSN3 vbpc ena n3 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
* 50 uA: vgsf
XMN2 n2 iref vss vss sky130_fd_pr__nfet_01v8 W=32 L=4 nf=4
XSN2 vgsf ena n2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15

* PMOS cascode mirror, 3.125 uA a finger
* source devices: standard Vt, L = 0.5 um, Vdsat 0.11 to 0.14 V
* cascodes: lvt, L = 0.35 um, Vdsat under 0.12 V; the CG and vbsf legs have only VDD - 1.3 V
* The reference's source device is standard Vt: with lvt there the reference lost saturation at
* ff_hot.
XMP0 p0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=0.5 nf=16
XMPC0 vbp vbpc p0 vdd sky130_fd_pr__pfet_01v8_lvt W=70 L=0.35 nf=16

* cascode bias: lvt diode over 6.9 kohm
* source devices sit at Vds = 0.17 V, just past Vdsat: legs move 2 to 4 % over the supply range
XRVD vdd q vss sky130_fd_pr__res_high_po W=1 L=20
XMPD vbpc vbpc q vdd sky130_fd_pr__pfet_01v8_lvt W=35 L=0.35 nf=8

* vgcg: CG replica at 1:8, 156.25 uA
* four CG fingers over 8 x R_SRC: same density, source level and resistor corner
* I_CG moves 5 to 10 % over the supply range, the replica 2.4 to 3.1 %: the CG's Vds is not copied
XMP1 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=156.25 L=0.5 nf=50
XMPC1 vgcg vbpc p1 vdd sky130_fd_pr__pfet_01v8_lvt W=218.75 L=0.35 nf=50
XMCGR vgcg vgcg scg vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4
XRCGR scg vss sky130_fd_pr__res_generic_po W=6 L=330.4 r=143.2
* bypass: 4.7 pF holds the CG gate at AC ground
* costs 0.25 dB of gain against an ideal ground; settles in 13 ns at wake-up
XCBG vss vgcg vss vss sky130_fd_pr__nfet_01v8 W=300 L=2 nf=30

* vbcs: cascoded CS replica at 1:40, 200 uA
* five of the CS's 3.5 um fingers: a wider finger moves the ratio by the narrow-width effect
* three cascode fingers on vcas, so its drain sits where the CS's does
* source: 40 x Rdeg(c_nom), one array unit at 0.3 of its width with its switch on VDD
* R_B (lna_cs) carries no current; lna_pd shorts it at wake-up
XMP2 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=200 L=0.5 nf=64
XMPC2 vbcs vbpc p2 vdd sky130_fd_pr__pfet_01v8_lvt W=280 L=0.35 nf=64
XMCCR vbcs vcas dcr vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=3
XMCSR dcr vbcs scr vss sky130_fd_pr__nfet_01v8 W=17.5 L=0.15 nf=5
XRDR scr ndr sky130_fd_pr__res_generic_po W=4.8 L=6.29 r=21.6
XSDR ndr vdd vss vss sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=3

* vcas: 100 uA into a cascode-density diode over 3 kohm
* vcas = Vgs + 0.3 V: CS and cascode each 170 mV out of triode at ss_hot
* A lower vcas cost 0.8 dB of S11 and 0.15 dB of NF; a native follower here moved the CS drain by
* its own Vgs over corners.
* 100 uA charges the 4.7 pF in 60 ns at wake-up
XMP3 p3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=32
XMPC3 vcas vbpc p3 vdd sky130_fd_pr__pfet_01v8_lvt W=140 L=0.35 nf=32
XMCV vcas vcas sv vss sky130_fd_pr__nfet_01v8 W=6.25 L=0.15 nf=1
XRCV sv vss vss sky130_fd_pr__res_high_po W=2 L=17.5
* bypass: the cascode's Cgd couples the CS drain onto vcas
* 4.7 pF: 0.15 dB of CS-path loss (0.6 dB at 1 pF)
XCBC vss vcas vss vss sky130_fd_pr__nfet_01v8 W=300 L=2 nf=30

* vbsf: 50 uA into one unit of the followers' sinks
* W = 2 um, L = 2 um, 1.15 to 1.33 V of Vgs
XMP4 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=0.5 nf=16
XMPC4 vbsf vbpc p4 vdd sky130_fd_pr__pfet_01v8_lvt W=70 L=0.35 nf=16
XMSFB vbsf vbsf vss vss sky130_fd_pr__nfet_01v8 W=2 L=2
* 0.3 pF closes the line locally beside the sinks' 2.2 pF
XCBS vss vbsf vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2

* vgsf = VDD - 0.39 V: 7.9 kohm carries 50 uA
* 0.33 to 0.46 V over corners; its noise is common to both followers
XRGS vdd vgsf vss sky130_fd_pr__res_high_po W=1 L=23
* bypass: 1.6 pF
XCGS vss vgsf vss vss sky130_fd_pr__nfet_01v8 W=100 L=2 nf=10

* fast-start timer current: 6.25 uA into lna_pd's capacitor
* comes up with the mirror, so the fast-start follows the bias slew, not a process RC
XMP5 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=6.25 L=0.5 nf=2
XMPC5 ifs vbpc p5 vdd sky130_fd_pr__pfet_01v8_lvt W=8.75 L=0.35 nf=2
.ends lna_bias
