* degeneration array
.subckt lna_degen src vss en trim0 trim1 trim2 trim3

* Rdeg(code) = R_unit/(n0 + code), n0 = 8 base units on EN
* c_nom = 6: the typical corner balances at this code by design
* high in the range, so each die runs at less Rdeg: its noise and R_CS's are lower

* code windows: the codes the trim search chooses at 1.8 V and 27 C, by process and passives
* From 50 mismatch samples of each pairing; an end that fewer than 5 of them took gets one
* more code. The benches judge gain, noise and S11 over their corner's window.
* code window: tt typ 5 to 9
* code window: ss high 7 to 12
* code window: ss low 3 to 9
* code window: ff low 2 to 8
* code window: ff high 6 to 13

* unit: 33 ohm at tt, gm·Rdeg about 0.21 at c_nom
* resistor W = 16 um: 47 contacts a head keep the heads at 6.2 ohm, a fifth of the unit
* heads follow the kit's poly contact, 2 x sw_rcp1 over 47 contacts; body 19 ohm
* switch 100 um in 10 fingers: 7.6 ohm on 1.8 V, a quarter of the unit
* every unit its own resistor and switch, each with its own mismatch draw
* at the drains code 0 sits 1.3 dB above c_nom and code 15 1.5 dB below; each output mixes both
* drains, so at the outputs the range is +0.36 to -0.40 dB at tt

* base: 8 units on EN
XR_en_0 src n_en_0 sky130_fd_pr__res_generic_po W=16 L=6.29 r={2*sw_rcp1/47}
XS_en_0 n_en_0 en vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=19.4 as=16.5 pd=123.88 ps=103.3
XR_en_1 src n_en_1 sky130_fd_pr__res_generic_po W=16 L=6.29 r={2*sw_rcp1/47}
XS_en_1 n_en_1 en vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=19.4 as=16.5 pd=123.88 ps=103.3
XR_en_2 src n_en_2 sky130_fd_pr__res_generic_po W=16 L=6.29 r={2*sw_rcp1/47}
XS_en_2 n_en_2 en vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=19.4 as=16.5 pd=123.88 ps=103.3
XR_en_3 src n_en_3 sky130_fd_pr__res_generic_po W=16 L=6.29 r={2*sw_rcp1/47}
XS_en_3 n_en_3 en vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=19.4 as=16.5 pd=123.88 ps=103.3
XR_en_4 src n_en_4 sky130_fd_pr__res_generic_po W=16 L=6.29 r={2*sw_rcp1/47}
XS_en_4 n_en_4 en vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=19.4 as=16.5 pd=123.88 ps=103.3
XR_en_5 src n_en_5 sky130_fd_pr__res_generic_po W=16 L=6.29 r={2*sw_rcp1/47}
XS_en_5 n_en_5 en vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=19.4 as=16.5 pd=123.88 ps=103.3
XR_en_6 src n_en_6 sky130_fd_pr__res_generic_po W=16 L=6.29 r={2*sw_rcp1/47}
XS_en_6 n_en_6 en vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=19.4 as=16.5 pd=123.88 ps=103.3
XR_en_7 src n_en_7 sky130_fd_pr__res_generic_po W=16 L=6.29 r={2*sw_rcp1/47}
XS_en_7 n_en_7 en vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=19.4 as=16.5 pd=123.88 ps=103.3

* bit 0: 1 unit on TRIM0
XR_trim0_0 src n_trim0_0 sky130_fd_pr__res_generic_po W=16 L=6.29 r={2*sw_rcp1/47}
XS_trim0_0 n_trim0_0 trim0 vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=19.4 as=16.5 pd=123.88 ps=103.3

* bit 1: 2 units on TRIM1
XR_trim1_0 src n_trim1_0 sky130_fd_pr__res_generic_po W=16 L=6.29 r={2*sw_rcp1/47}
XS_trim1_0 n_trim1_0 trim1 vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=19.4 as=16.5 pd=123.88 ps=103.3
XR_trim1_1 src n_trim1_1 sky130_fd_pr__res_generic_po W=16 L=6.29 r={2*sw_rcp1/47}
XS_trim1_1 n_trim1_1 trim1 vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=19.4 as=16.5 pd=123.88 ps=103.3

* bit 2: 4 units on TRIM2
XR_trim2_0 src n_trim2_0 sky130_fd_pr__res_generic_po W=16 L=6.29 r={2*sw_rcp1/47}
XS_trim2_0 n_trim2_0 trim2 vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=19.4 as=16.5 pd=123.88 ps=103.3
XR_trim2_1 src n_trim2_1 sky130_fd_pr__res_generic_po W=16 L=6.29 r={2*sw_rcp1/47}
XS_trim2_1 n_trim2_1 trim2 vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=19.4 as=16.5 pd=123.88 ps=103.3
XR_trim2_2 src n_trim2_2 sky130_fd_pr__res_generic_po W=16 L=6.29 r={2*sw_rcp1/47}
XS_trim2_2 n_trim2_2 trim2 vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=19.4 as=16.5 pd=123.88 ps=103.3
XR_trim2_3 src n_trim2_3 sky130_fd_pr__res_generic_po W=16 L=6.29 r={2*sw_rcp1/47}
XS_trim2_3 n_trim2_3 trim2 vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=19.4 as=16.5 pd=123.88 ps=103.3

* bit 3: 8 units on TRIM3
XR_trim3_0 src n_trim3_0 sky130_fd_pr__res_generic_po W=16 L=6.29 r={2*sw_rcp1/47}
XS_trim3_0 n_trim3_0 trim3 vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=19.4 as=16.5 pd=123.88 ps=103.3
XR_trim3_1 src n_trim3_1 sky130_fd_pr__res_generic_po W=16 L=6.29 r={2*sw_rcp1/47}
XS_trim3_1 n_trim3_1 trim3 vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=19.4 as=16.5 pd=123.88 ps=103.3
XR_trim3_2 src n_trim3_2 sky130_fd_pr__res_generic_po W=16 L=6.29 r={2*sw_rcp1/47}
XS_trim3_2 n_trim3_2 trim3 vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=19.4 as=16.5 pd=123.88 ps=103.3
XR_trim3_3 src n_trim3_3 sky130_fd_pr__res_generic_po W=16 L=6.29 r={2*sw_rcp1/47}
XS_trim3_3 n_trim3_3 trim3 vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=19.4 as=16.5 pd=123.88 ps=103.3
XR_trim3_4 src n_trim3_4 sky130_fd_pr__res_generic_po W=16 L=6.29 r={2*sw_rcp1/47}
XS_trim3_4 n_trim3_4 trim3 vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=19.4 as=16.5 pd=123.88 ps=103.3
XR_trim3_5 src n_trim3_5 sky130_fd_pr__res_generic_po W=16 L=6.29 r={2*sw_rcp1/47}
XS_trim3_5 n_trim3_5 trim3 vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=19.4 as=16.5 pd=123.88 ps=103.3
XR_trim3_6 src n_trim3_6 sky130_fd_pr__res_generic_po W=16 L=6.29 r={2*sw_rcp1/47}
XS_trim3_6 n_trim3_6 trim3 vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=19.4 as=16.5 pd=123.88 ps=103.3
XR_trim3_7 src n_trim3_7 sky130_fd_pr__res_generic_po W=16 L=6.29 r={2*sw_rcp1/47}
XS_trim3_7 n_trim3_7 trim3 vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=19.4 as=16.5 pd=123.88 ps=103.3
.ends lna_degen
