* bench fixture

* mixer load: the gates of a passive mixer's switch pair
* sources and drains on AC and DC ground carry no RF: junction areas left at zero
* named so that a bench reads the threshold, @m.<inst>.xl1.msky130_fd_pr__nfet_01v8[vth]
.subckt mixer_load out
XL1 0 out 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2
XL2 0 out 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2
.ends mixer_load

* nominal trim code, as lna_degen states it
* the trim tests check that the two agree
.param c_nom = 6
.param trim0_v = {vdd*(c_nom - 2*floor(c_nom/2))}
.param trim1_v = {vdd*(floor(c_nom/2) - 2*floor(c_nom/4))}
.param trim2_v = {vdd*(floor(c_nom/4) - 2*floor(c_nom/8))}
.param trim3_v = {vdd*floor(c_nom/8)}
