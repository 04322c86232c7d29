* lna_cg: common-gate input stage. Sets the 50 ohm match and drives OUTP (in phase with RFIN).
* Rin = 1/(gm + gmb) in parallel with R_SRC; its channel noise shows at both drains in common mode
* and cancels in OUTP - OUTN when the CS path balances it.
.subckt lna_cg vdd vss rfin vgcg outcg
* 1.25 mA at gm/Id about 17 (W = 160 um keeps Vov near 0.08 V): gm + gmb about 21 mS, which with
* R_SRC in parallel and R_CG seen through ro gives Rin near 50 ohm (46 to 58 over the corners).
* lvt, the low Vov and the 0.44 V source keep vgcg near 1.2 V at ss_cold, under R6's 1.3 V.
* 16 fingers of 10 um: gate resistance small against 50 ohm. Junctions from 0.29 um strips:
* drain 8 strips, source 9 (RFIN carries the larger side: counted in S11).
XMCG outcg vgcg rfin vss sky130_fd_pr__nfet_01v8_lvt W=160 L=0.15 nf=16
+ ad=23.2 as=26.1 pd=4.64 ps=24.06
* R_CG: 360 ohm sets the CG path gain (gm + gmb)·R_CG about 7.5 and its own noise term about
* Rs/R_CG (0.14 at tt); 0.45 V at 1.25 mA (0.52 V at ss_cold, res high) leaves the CG 0.65 V of
* Vds there (the followers are AC-coupled, so the drain's DC level is free). Same resistor type
* as R_CS so R_CG/R_CS holds over corners. W = 6 um (0.2 mA/um); r = 2 x 152 ohm / 17 contacts
* a head.
XRCG vdd outcg sky130_fd_pr__res_generic_po W=6 L=42.5 r=17.9
* R_SRC: DC return of the CG source, 350 ohm: 0.44 V at 1.25 mA, low enough that vgcg stays under
* 1.3 V at ss_cold (R6); its noise adds about Rs/R_SRC = 0.14 to the noise factor and is not
* cancelled (R11 asked for 400 ohm: at 400 ohm and W = 80 um, vgcg reached 1.55 V; design notes).
* W = 6 um; r = 2 x 152 ohm / 17 contacts a head.
XRSRC rfin vss sky130_fd_pr__res_generic_po W=6 L=41.3 r=17.9
.ends lna_cg
