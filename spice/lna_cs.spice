* lna_cs: cascoded common-source stage, AC-coupled from RFIN, drives OUTN (inverted).
* Balance: gmCG·R_CG = k·Gm·R_CS, k = C_C/(C_C + C_in), Gm = gm/(1 + gm·Rdeg) (R2). Its channel
* noise is not cancelled: it adds about gamma/(k^2·gm·Rs) to the noise factor, so gm is large.
.subckt lna_cs vdd vss rfin vbcs vcas gcs outcs src
* C_C: 12 pF MIM, 78 x 78 um at 2 fF/um^2 (cap_mim_m3_1 c0 is the top plate, on RFIN; the bottom
* plate and its substrate capacitance sit on the CS gate). With C_in about 0.9 pF, k about 0.93 (R2).
XCC rfin gcs sky130_fd_pr__cap_mim_m3_1 W=78 L=78
* R_B: 20 kohm high_po from the replica's vbcs. Its noise current meets about 25 ohm at the gate:
* Rs/R_B, well under 0.01. R_B·C_C is 250 ns: the wake-up fast-start in lna_pd bypasses it (R8).
XRB vbcs gcs vss sky130_fd_pr__res_high_po W=1 L=60
* M_CS: 8 mA at gm/Id about 11: gm about 90 mS at tt, L minimum for fT; its channel noise is the
* largest term of the noise factor (0.4 at tt), so the current is the largest of the macro.
* 70 fingers of 10 um; W = 1000 um cost k and S11 more than it gave in noise (design notes).
XMCS dcs gcs src vss sky130_fd_pr__nfet_01v8 W=700 L=0.15 nf=70
+ ad=101.5 as=104.4 pd=20.3 ps=39.72
* M_CC: cascode (R3): Miller factor near 2, so C_in stays under 1 pF; keeps the CS drain near the
* replica's Vds (R4). 50 fingers of 10 um: narrower than M_CS, so its drain junction, which sets
* the CS drain pole, stays small (Vdsat 0.09 V, 0.5 V of Vds at ss_cold).
XMCC outcs vcas dcs vss sky130_fd_pr__nfet_01v8 W=500 L=0.15 nf=50
+ ad=72.5 as=75.4 pd=14.5 ps=33.92
* R_CS: 89 ohm, same resistor type as R_CG, sized for balance at c_nom; 0.71 V at 8 mA (0.82 V at
* ss_cold, res high) leaves the cascode 0.6 V of Vds there. W = 30 um (0.27 mA/um);
* r = 2 x 152 ohm / 87 contacts a head.
XRCS vdd outcs sky130_fd_pr__res_generic_po W=30 L=53.4 r=3.5
.ends lna_cs
