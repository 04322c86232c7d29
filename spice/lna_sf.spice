* source follower with cross-driven sink
.subckt lna_sf vdd vss in out xout vbsf vgsf

* in drives this follower and, inverted, the opposite output's sink (xout)
* With the drains in antiphase each output carries gm_f + gm_s of signal against the noise of
* one follower and one sink: the stage's noise on its drain falls from 4kT·γ/gm_f toward
* 4kT·γ/(gm_f + gm_s), and the CG's noise, common to both drains, still cancels.
* Each output mixes both drains, so a trim code moves the outputs' imbalance about 0.3 as far as
* it moves the drains'.

* C_F: 3 pF in two 27.3 um MIM units, about 0.9 of the drain swing
* top plates on the drain, bottom plates on the gate
XCF in g sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 m=2

* R_G: 40 kohm from vgsf, corner 1.3 MHz with C_F
XRG vgsf g vss sky130_fd_pr__res_high_po_0p69 W=0.69 L=82.5

* follower: native, threshold near 0 V
* gate at VDD - 0.4 V puts the output 0.3 V over the load's threshold at ss_cold
* three devices of 0.58 mA, each its own mismatch draw; native bins stop near 100 um
* A fourth device loaded the drain more than its gm took off the noise once the sink adds gm.
XMSF1 vdd g out vss sky130_fd_pr__nfet_03v3_nvt W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9
XMSF2 vdd g out vss sky130_fd_pr__nfet_03v3_nvt W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9
XMSF3 vdd g out vss sky130_fd_pr__nfet_03v3_nvt W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9

* C_X: 0.8 pF, about 0.91 of the drain swing onto the sink's gate and its wiring
* top plate on the drain, bottom plate on the sink's gate
XCX in gx sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* R_X: 40 kohm from vbsf, corner 5 MHz with C_X; 34 ns at wake-up
XRX vbsf gx vss sky130_fd_pr__res_high_po_0p69 W=0.69 L=82.5

* sink of the opposite output: 1.74 mA, 15 copies of the vbsf bias unit
* L = 0.15 um for gm/Id near 6.4 on little gate; 1 um fingers keep its gate poly near 11 ohm
XMSK xout gx vss vss sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=30 ad=4.35 as=4.64 pd=8.7 ps=11.28
.ends lna_sf
