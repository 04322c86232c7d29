* lna_bias: bias distribution. IREF (50 uA into an NMOS diode) feeds a PMOS cascode mirror whose
* legs set the core's lines: vgcg from a CG replica, vbcs from a cascoded CS replica (R4), vcas,
* vbsf (followers' sinks) and vgsf (followers' gates); one more leg times the fast-start in lna_pd.
* Every leg on the IREF diode's gate has its own series switch on ena (R7); lna_pd pulls the PMOS
* gates (vbp, vbpc) to VDD and the lines to VSS when EN is low. The diode stays biased from IREF.
* Supply current: 631 uA from VDD plus the 50 uA reference.
* The replicas follow the core's sizes (lna_cg, lna_cs, lna_degen): when a core size changes, its
* replica here changes by the ratio written beside it; benches/biasdc.sp prints I_CS/(40·I_rep).
.subckt lna_bias vdd vss iref ena vbp vbpc vgcg vbcs vcas vbsf vgsf ifs

* --- Reference. 50 uA at about 0.75 V of Vgs. L = 4 um: its copies' drains move with VDD, and at
* L = 4 their currents move 1.2 to 1.8 % from 1.62 to 1.98 V (2 to 3 % at L = 2).
XMDI iref iref vss vss sky130_fd_pr__nfet_01v8 W=32 L=4 nf=4
* NMOS copies, each with its EN switch in the drain (7 mV at 50 uA; off: 0.1 nA at ff_hot).
* 50 uA: the PMOS mirror's reference leg.
XMN1 n1 iref vss vss sky130_fd_pr__nfet_01v8 W=32 L=4 nf=4
XSN1 vbp ena n1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
* 25 uA: the PMOS cascode-bias leg.
XMN3 n3 iref vss vss sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2
XSN3 vbpc ena n3 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
* 50 uA: vgsf.
XMN2 n2 iref vss vss sky130_fd_pr__nfet_01v8 W=32 L=4 nf=4
XSN2 vgsf ena n2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15

* --- PMOS cascode mirror. One finger carries 3.125 uA. Source devices: standard-Vt, L = 0.5 um,
* 3.125 um a finger (0.5 uA a square, Vdsat 0.11 to 0.14 V). Cascodes: lvt, L = 0.35 um, 4.375 um a
* finger (0.25 uA a square, Vdsat at most 0.12 V): the CG and vbsf legs have only VDD - 1.3 V
* (0.32 V at 1.62 V) for both devices (R6). The reference's cascode drain is vbp, so it needs
* Vsg(source device) > Vds + Vdsat: the standard-Vt source device keeps it saturated at ff_hot,
* where an all-lvt reference did not (design notes).
XMP0 p0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=0.5 nf=16
XMPC0 vbp vbpc p0 vdd sky130_fd_pr__pfet_01v8_lvt W=70 L=0.35 nf=16
* Cascode bias: an lvt diode at the cascodes' density under 6.9 kohm of high_po: every source
* device sits at Vds = 0.17 V (0.13 to 0.2 V over corners), just past Vdsat, so a 0.36 V change of
* VDD moves the leg currents 2 to 4 %, while the cascodes keep 150 mV at ss_cold in the CG leg.
XRVD vdd q vss sky130_fd_pr__res_high_po W=1 L=20
XMPD vbpc vbpc q vdd sky130_fd_pr__pfet_01v8_lvt W=35 L=0.35 nf=8

* --- vgcg: CG replica, 1:8 of the CG (156.25 uA, 50 fingers). Four of the CG's 32 fingers of
* 5 um over 8 x R_SRC of the same width (L = 8 x 41.3 um, r = 8 x 17.9 ohm): same current
* density, same source level (body effect), same resistor corner, so I_CG = 8·I_rep at every
* corner; only the CG's own Vds (its drain at VDD - I·R_CG) is not copied: I_CG moves 5 to 10 %
* from 1.62 to 1.98 V, the replica 2.4 to 3.1 % (biasdc).
XMP1 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=156.25 L=0.5 nf=50
XMPC1 vgcg vbpc p1 vdd sky130_fd_pr__pfet_01v8_lvt W=218.75 L=0.35 nf=50
XMCGR vgcg vgcg scg vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4
XRCGR scg vss sky130_fd_pr__res_generic_po W=6 L=330.4 r=143.2
* Bypass: the CG gate must be AC ground (common gate); 4.7 pF of gate capacitance against the CG's
* 0.3 pF costs about 0.5 dB of CG-path gain (0.25 dB of the gain) against an ideal ground. The
* 1:8 ratio is for wake-up: the line settles with 4.7 pF x 8·R_SRC = 13 ns (26 ns at 1:16) after
* slewing at 156 uA.
XCBG vss vgcg vss vss sky130_fd_pr__nfet_01v8 W=300 L=2 nf=30

* --- vbcs: CS replica, 1:40 (200 uA, 64 fingers), cascoded as the CS is (R4). Five of the CS's
* 3.5 um fingers (its drawn finger width: a wider replica finger moves the ratio by the narrow-width
* effect, 8 mA against 6.9 mA), three of the cascode's 4 um fingers on vcas, and 40 x Rdeg(c_nom) =
* 40/12 R_unit in the source: one array unit at 0.3 of its width (resistor W = 4.8 um, r = 6.47/0.3
* ohm; switch three 10 um fingers with its gate at VDD as the array's), so the replica's drain sits
* where the CS's does. The gate is the cascode's drain (cascoded diode); R_B (lna_cs) carries no
* current, and lna_pd shorts it at wake-up.
XMP2 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=200 L=0.5 nf=64
XMPC2 vbcs vbpc p2 vdd sky130_fd_pr__pfet_01v8_lvt W=280 L=0.35 nf=64
XMCCR vbcs vcas dcr vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=3
XMCSR dcr vbcs scr vss sky130_fd_pr__nfet_01v8 W=17.5 L=0.15 nf=5
XRDR scr ndr sky130_fd_pr__res_generic_po W=4.8 L=6.29 r=21.6
XSDR ndr vdd vss vss sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=3

* --- vcas: 100 uA (32 fingers) into a diode at the cascode's density (6.25 um, as the replica's
* cascode: 16 uA/um) over 3 kohm of high_po: vcas = Vgs(cascode) + 0.3 V splits the stack's
* headroom between the CS and its cascode, each about 170 mV out of triode at ss_hot (a lower
* vcas cost 0.8 dB of S11 and 0.15 dB of NF with the CS near triode; design notes). The current is for wake-up: the 4.7 pF charge in 60 ns and
* settle with 4.7 pF x 4.3 kohm = 20 ns. A native follower (37 uA in all) charged it faster but
* moved the CS drain 0.25 to 0.49 V with its own Vgs over corners (design notes).
XMP3 p3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=32
XMPC3 vcas vbpc p3 vdd sky130_fd_pr__pfet_01v8_lvt W=140 L=0.35 nf=32
XMCV vcas vcas sv vss sky130_fd_pr__nfet_01v8 W=6.25 L=0.15 nf=1
XRCV sv vss vss sky130_fd_pr__res_high_po W=2 L=17.5
* Bypass: the cascode's Cgd couples the CS drain swing onto vcas; 4.7 pF keeps the CS-path loss
* near 0.15 dB against an ideal ground (0.6 dB at 1 pF).
XCBC vss vcas vss vss sky130_fd_pr__nfet_01v8 W=300 L=2 nf=30

* --- vbsf: 50 uA (16 fingers) into one unit of the followers' sinks (W = 2 um, L = 2 um, 1.15 to
* 1.33 V of Vgs). The sinks' own gates add 2.2 pF; this 0.3 pF closes the line locally.
XMP4 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=0.5 nf=16
XMPC4 vbsf vbpc p4 vdd sky130_fd_pr__pfet_01v8_lvt W=70 L=0.35 nf=16
XMSFB vbsf vbsf vss vss sky130_fd_pr__nfet_01v8 W=2 L=2
XCBS vss vbsf vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2

* --- vgsf = VDD - 0.39 V: 7.9 kohm of high_po carries 50 uA (0.33 to 0.46 V over corners, the
* resistor's own spread). Its noise is common to both followers. 1.6 pF of bypass.
XRGS vdd vgsf vss sky130_fd_pr__res_high_po W=1 L=23
XCGS vss vgsf vss vss sky130_fd_pr__nfet_01v8 W=100 L=2 nf=10

* --- Fast-start timer current: 6.25 uA (2 fingers) into lna_pd's capacitor. It comes up with the
* mirror, so the fast-start's length follows the bias slew, not a process RC (R8).
XMP5 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=6.25 L=0.5 nf=2
XMPC5 ifs vbpc p5 vdd sky130_fd_pr__pfet_01v8_lvt W=8.75 L=0.35 nf=2
.ends lna_bias
