osabalna pd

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

* EN falls at 200 ns; window 5.2 to 6.2 us
tran 10n 6.2u 0 10n

* means from running integrals
* A source's branch current rings from point to point: it is integrated, never resampled.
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
