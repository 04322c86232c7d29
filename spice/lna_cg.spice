* common-gate input stage
.subckt lna_cg vdd vss rfin vgcg outcg

* CG: 0.85 mA; with R_SRC it sets Rin to 55 ohm at tt and 65 ohm at ss_hot
* Rin above 50 ohm takes more of the source's voltage: every later noise term falls
* lvt and Vdsat near 0.06 V keep vgcg under 1.3 V at ss_cold with RFIN at 0.49 V
* its channel noise reaches both drains in common mode and cancels
* 40 fingers of 5 um contacted at both ends
XMCG dcg vgcg rfin vss sky130_fd_pr__nfet_01v8_lvt W=200 L=0.15 nf=40
+ ad=33 as=34.45 pd=213.2 ps=223.78

* cascode: its drain's pole no longer reaches RFIN through the CG's output conductance,
* which put 0.57 to 0.67 pF on RFIN and held Rin near 60 ohm
* gate on vdd, lvt: the CG keeps 0.13 V over Vdsat at ss_hot and 0.2 V at ss_cold, 1.62 V
* 8 fingers of the CG's own 5 um, in its row; 0.43 V over Vdsat at ss_cold
XMCC outcg vdd dcg vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8
+ ad=6.6 as=8.05 pd=42.64 ps=53.22

* R_CG: 414 ohm at tt, sets the CG path's gain for the balance at c_nom
* longer than the balance alone needs, with R_CS: both resistors' noise terms fall
* 0.35 V at 0.84 mA: the cascode keeps 0.27 V over Vdsat at ss_hot, 1.62 V
* same resistor type as R_CS, so the balance holds over corners
* heads: 2 x sw_rcp1 over 17 contacts a head
XRCG vdd outcg sky130_fd_pr__res_generic_po W=6 L=49.4 r={2*sw_rcp1/17}

* R_SRC: DC return, 547 ohm, noise term about Rs/R_SRC = 0.09
* more would lift RFIN and vgcg past the feed leg's headroom at ss_cold
XRSRC rfin vss sky130_fd_pr__res_generic_po W=6 L=66 r={2*sw_rcp1/17}
.ends lna_cg
