* cascoded common-source stage
.subckt lna_cs vdd vss rfin vbcs vcas gcs outcs src

* C_C: 15.3 pF in ten 27.5 um MIM units, the largest the kit draws
* k = C_C/(C_C + C_in) about 0.93; top plates on RFIN
XCC rfin gcs sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 m=10

* R_B: 20 kohm from the replica's vbcs
* R_B·C_C is 300 ns, so the wake-up fast-start bypasses it
XRB vbcs gcs vss sky130_fd_pr__res_high_po_0p69 W=0.69 L=41.1

* M_CS: 8 mA at gm/Id about 11, gm about 90 mS
* its channel noise is the largest term of the noise factor
* W = 1000 um cost k and S11 more than it gave in noise
* 200 fingers of 3.5 um contacted at both ends: gate under 1 ohm
XMCS dcs gcs src vss sky130_fd_pr__nfet_01v8 W=700 L=0.15 nf=200
+ ad=117.53 as=115.5 pd=781.16 ps=766.0

* M_CC: cascode, Miller factor near 2 keeps C_in under 1 pF
* narrower than M_CS: a small drain junction on outcs
XMCC outcs vcas dcs vss sky130_fd_pr__nfet_01v8 W=500 L=0.15 nf=125
+ ad=83.08 as=83.08 pd=545.54 ps=545.54

* R_CS: 105 ohm at tt balances the CG path at c_nom
* 0.84 V at 8 mA: the cascode keeps 143 mV and the CS 164 mV out of triode at ss_hot, 1.62 V
* heads: 2 x sw_rcp1 over 88 contacts a head
XRCS vdd outcs sky130_fd_pr__res_generic_po W=30 L=63.6 r={2*sw_rcp1/88}
.ends lna_cs
