* common-gate input stage
.subckt lna_cg vdd vss rfin vgcg outcg

* CG: 1.25 mA, gm + gmb about 21 mS sets Rin near 50 ohm with R_SRC
* lvt and Vov near 0.08 V keep vgcg under 1.3 V at ss_cold
* its channel noise reaches both drains in common mode and cancels
* 32 fingers of 5 um contacted at both ends: 6.6 ohm of gate
XMCG outcg vgcg rfin vss sky130_fd_pr__nfet_01v8_lvt W=160 L=0.15 nf=32
+ ad=26.4 as=27.85 pd=170.56 ps=181.14

* R_CG: 414 ohm at tt, noise term about Rs/R_CG = 0.12
* 0.52 V at 1.25 mA (0.61 V with res high); the CG's Vds is not critical
* same resistor type as R_CS, so the balance holds over corners
* heads: 2 x sw_rcp1 over 17 contacts a head
XRCG vdd outcg sky130_fd_pr__res_generic_po W=6 L=49 r={2*sw_rcp1/17}

* R_SRC: DC return, 350 ohm
* 400 ohm would lift vgcg past the feed leg's headroom at ss_cold
XRSRC rfin vss sky130_fd_pr__res_generic_po W=6 L=41.3 r={2*sw_rcp1/17}
.ends lna_cg
