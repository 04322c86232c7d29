* source follower
.subckt lna_sf vdd vss in out vbsf vgsf

* C_F: 3 pF in two 27.3 um MIM units, about 0.9 of the drain swing
* top plates on the drain, bottom plates on the gate
XCF in g sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 m=2

* R_G: 40 kohm from vgsf, corner 1.3 MHz with C_F
XRG vgsf g vss sky130_fd_pr__res_high_po_0p69 W=0.69 L=82.5

* follower: native, threshold near 0 V
* gate at VDD - 0.4 V puts the output 0.3 V over the load's threshold at ss_cold
* four devices of 0.4 mA, each its own mismatch draw; native bins stop near 100 um
XMSF1 vdd g out vss sky130_fd_pr__nfet_03v3_nvt W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9
XMSF2 vdd g out vss sky130_fd_pr__nfet_03v3_nvt W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9
XMSF3 vdd g out vss sky130_fd_pr__nfet_03v3_nvt W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9
XMSF4 vdd g out vss sky130_fd_pr__nfet_03v3_nvt W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9

* sink: 1.6 mA, 32 copies of the vbsf bias unit
* L = 2 um, gm/Id near 2.5: its noise a fifth of the follower's
XMSK out vbsf vss vss sky130_fd_pr__nfet_01v8 W=64 L=2 nf=8 ad=9.28 as=13.92 pd=1.16 ps=33.16
.ends lna_sf
