* lna_sf: AC-coupled source follower, one for each output; drives the mixer's switch gates.
* The gate is biased through R_G from vgsf (VDD - 0.4 V, from lna_bias) and fed from the stage
* drain through C_F (R5), so the output sits at vgsf - Vgs whatever the drain's DC level.
.subckt lna_sf vdd vss in out vbsf vgsf
* C_F: 3 pF MIM (38.7 um square at 2 fF/um^2). Against the follower's gate (about 0.3 pF, mostly
* overlap to its drain at VDD) it passes about 0.9 of the drain swing; 1.5 pF cost 0.4 dB of gain
* and 0.1 dB of NF. Top plate on the drain, bottom plate and its substrate capacitance on the gate.
XCF in g sky130_fd_pr__cap_mim_m3_1 W=38.7 L=38.7
* R_G: 40 kohm high_po from vgsf; corner 1.3 MHz with C_F; its noise current meets the drain's
* low impedance and stays far below 0.01 of the noise factor.
XRG vgsf g vss sky130_fd_pr__res_high_po W=1 L=120
* Follower: native nfet_03v3_nvt (threshold near 0 V). With the gate at VDD - 0.4 V the output
* sits about 1.1 V at ss_cold, 0.3 V over the load switches' threshold (0.79 V there), where an
* lvt follower with its gate at VDD reached 0.79 V (second review, case 2); and the follower keeps
* 0.4 V of Vds at ff_hot. 1.6 mA in four W = 80 um devices (the kit's native bins stop near
* 100 um a device), each its own instance so that each draws its own mismatch: gm about 19 mS.
XMSF1 vdd g out vss sky130_fd_pr__nfet_03v3_nvt W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9
XMSF2 vdd g out vss sky130_fd_pr__nfet_03v3_nvt W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9
XMSF3 vdd g out vss sky130_fd_pr__nfet_03v3_nvt W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9
XMSF4 vdd g out vss sky130_fd_pr__nfet_03v3_nvt W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9
* Sink: 32 copies of the bias unit (W = 2 um, L = 2 um at 50 uA on vbsf) carry 1.6 mA.
* L = 2 um keeps gm/Id near 2.5: its noise current (gamma·gm, differential between the outputs)
* stays a fifth of the follower's; Vdsat about 0.5 V against 1.1 V at the output (ss_cold).
XMSK out vbsf vss vss sky130_fd_pr__nfet_01v8 W=64 L=2 nf=4 ad=9.28 as=13.92 pd=1.16 ps=33.16
.ends lna_sf
