osabalna pd: supply current in power-down, and each bias leg's current there (design review R7)
* Specification Part 2, "power-down current": the mean supply current with EN low, from a transient
* at least 5 us after EN fell. Fixture as the ac bench (source 50 ohm through the 100 pF DC block,
* 0.5 pF pad, each output loaded by the mixer's switch pair, TRIM at c_nom); no RF input; IREF stays
* on, from its own supply, and is not part of the supply current.
* The transient starts active (EN high), EN falls at tf = 200 ns (1 ns edge), and the mean is taken
* over tf + 5 us to tf + 6 us. The power-down state is checked there (vgcg, vbcs, vcas, vbsf under
* 20 mV, the PMOS mirror gates within 20 mV of VDD, ena under 20 mV) and the current must be
* settled (the two halves of the window within 2 % or 2 nA): else an ERROR and no figure.
* Leg probes (R7): the product cells hold no sources, so each leg's probe is the drain current of
* its own series device as ngspice saves it: the EN switch of each leg on the IREF diode's gate and
* the source device of each PMOS leg. Each is the mean over the same window, in nA. The core's own
* devices are not probed: its extraction renumbers them.
* Prints: i_pd_ua; i_ref_ua (the reference supply's own current, not counted); i_leg_<name>_na for
* the legs above.

* --- Include
.include spice/osabalna.spice
.include benches/fixture.spice

* --- Parameters
.csparam vsup = {vdd}

* --- Force
VDD vdd 0 {vdd}
VREFS vref 0 {vdd}
IREF vref iref 50u
VEN en 0 pwl(0 {vdd} 200n {vdd} 201n 0)
VT0 trim0 0 {trim0_v}
VT1 trim1 0 {trim1_v}
VT2 trim2 0 {trim2_v}
VT3 trim3 0 {trim3_v}
VS s 0 0
RS s a 50 temp=-10.15
CDC a rfin 100p
CPAD rfin 0 0.5p

* --- DUT
Xdut vdd 0 rfin outp outn iref en trim0 trim1 trim2 trim3 osabalna
XLP outp mixer_load
XLN outn mixer_load

* --- Control
.control
save vdd#branch vrefs#branch v(xdut.vgcg) v(xdut.vbcs) v(xdut.vcas) v(xdut.vbsf) v(xdut.vbp) v(xdut.vbpc) v(xdut.ena)
save @m.xdut.xbias.xsn1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xsn2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xsn3.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbias.xmp0.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp4.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp5.msky130_fd_pr__pfet_01v8[id]
tran 10n 6.2u 0 10n
* window tf + 5 us to tf + 6 us. A source's branch current rings from one time point to the next
* under trapezoidal integration, so means are taken from the running integral over the simulator's
* own points (integ), never from resampled values.
let nt = length(time)
if time[nt - 1] lt 6.19u
  echo "ERROR: the transient stopped short: no power-down current"
  quit
end
let i0 = floor(nt - mean(time ge 5.2u)*nt + 0.5)
let im = floor(nt - mean(time ge 5.7u)*nt + 0.5)
let i1 = nt - 1
let dt = time[i1] - time[i0]
let sv = integ(-vdd#branch)
let ia = (sv[im] - sv[i0])/(time[im] - time[i0])
let ib = (sv[i1] - sv[im])/(time[i1] - time[im])
let ipd = (sv[i1] - sv[i0])/dt
let okpd = (abs(v(xdut.vgcg)[i1]) lt 0.02) and (abs(v(xdut.vbcs)[i1]) lt 0.02) and (abs(v(xdut.vcas)[i1]) lt 0.02) and (abs(v(xdut.vbsf)[i1]) lt 0.02)
let okpd = okpd and (v(xdut.vbp)[i1] gt vsup - 0.02) and (v(xdut.vbpc)[i1] gt vsup - 0.02) and (v(xdut.ena)[i1] lt 0.02)
let oks = (abs(ia - ib) lt 0.02*abs(ipd)) or (abs(ia - ib) lt 2n)
if okpd = 0
  echo "ERROR: the circuit is not in its power-down state 5 us after EN fell: no power-down current"
else
  if oks = 0
    echo "ERROR: the supply current is still moving 5 us after EN fell (halves $&ia A, $&ib A): no power-down current"
  else
    let ipdu = 1e6*ipd
    echo "i_pd_ua = $&ipdu"
  end
end
let sv = integ(-vrefs#branch)
let u = 1e6*(sv[i1] - sv[i0])/dt
echo "i_ref_ua = $&u"
* leg probes: NMOS legs by their EN switch, PMOS legs by their source device (drain current, nA;
* ngspice gives a pfet's drain current positive from source to drain)
let sv = integ(@m.xdut.xbias.xsn1.msky130_fd_pr__nfet_01v8[id])
let u = 1e9*(sv[i1] - sv[i0])/dt
echo "i_leg_ref_na = $&u"
let sv = integ(@m.xdut.xbias.xsn3.msky130_fd_pr__nfet_01v8[id])
let u = 1e9*(sv[i1] - sv[i0])/dt
echo "i_leg_vbpc_na = $&u"
let sv = integ(@m.xdut.xbias.xsn2.msky130_fd_pr__nfet_01v8[id])
let u = 1e9*(sv[i1] - sv[i0])/dt
echo "i_leg_vgsf_na = $&u"
let sv = integ(@m.xdut.xbias.xmp0.msky130_fd_pr__pfet_01v8[id])
let u = 1e9*(sv[i1] - sv[i0])/dt
echo "i_leg_pref_na = $&u"
let sv = integ(@m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id])
let u = 1e9*(sv[i1] - sv[i0])/dt
echo "i_leg_cgrep_na = $&u"
let sv = integ(@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id])
let u = 1e9*(sv[i1] - sv[i0])/dt
echo "i_leg_csrep_na = $&u"
let sv = integ(@m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8[id])
let u = 1e9*(sv[i1] - sv[i0])/dt
echo "i_leg_vcas_na = $&u"
let sv = integ(@m.xdut.xbias.xmp4.msky130_fd_pr__pfet_01v8[id])
let u = 1e9*(sv[i1] - sv[i0])/dt
echo "i_leg_vbsf_na = $&u"
let sv = integ(@m.xdut.xbias.xmp5.msky130_fd_pr__pfet_01v8[id])
let u = 1e9*(sv[i1] - sv[i0])/dt
echo "i_leg_timer_na = $&u"
.endc
.end
