* fixture: the specification's output load (Bench conventions, "output load"), shared by every bench.
* Each output drives the gates of a passive mixer's switch pair: two sky130_fd_pr__nfet_01v8,
* W = 10 um in 2 fingers, L = 0.15 um, sources, drains and body on an ideal 0 V node.
* Junction areas are left at zero: sources and drains sit on AC and DC ground, so they carry no RF.
* The devices are named so that a bench can read their threshold: @m.<inst>.xl1.msky130_fd_pr__nfet_01v8[vth].
.subckt mixer_load out
XL1 0 out 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2
XL2 0 out 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2
.ends mixer_load

* The nominal trim code c_nom, as stated in spice/lna_degen.spice; benches drive TRIM3..0 with it
* unless they say otherwise. The trim tests check that the two files agree.
.param c_nom = 4
.param trim0_v = {vdd*(c_nom - 2*floor(c_nom/2))}
.param trim1_v = {vdd*(floor(c_nom/2) - 2*floor(c_nom/4))}
.param trim2_v = {vdd*(floor(c_nom/4) - 2*floor(c_nom/8))}
.param trim3_v = {vdd*floor(c_nom/8)}
