osabalna power

* --- Include
.include spice/osabalna.spice
.include benches/fixture.spice

* --- Parameters
.csparam vsup = {vdd}

* --- Force
VDD vdd 0 {vdd}
VREFS vref 0 {vdd}
IREF vref iref 50u
VEN en 0 pwl(0 0 100n 0 101n {vdd})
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
save vdd#branch vrefs#branch v(xdut.ena) v(xdut.vgcg)
save @m.xdut.xbias.xmp0.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp4.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp5.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmn3.msky130_fd_pr__nfet_01v8[id]

* EN rises at 100 ns; window 2.1 to 3.1 us
* The followers' gates settle with R_G·C_F, about 120 ns, well inside the 2 us wait.
tran 1n 3.1u 0 2n
let nt = length(time)
if time[nt - 1] lt 3.09u
  echo "ERROR: the transient stopped short: no active power"
  quit
end
let i0 = floor(nt - mean(time ge 2.1u)*nt + 0.5)
let im = floor(nt - mean(time ge 2.6u)*nt + 0.5)
let i1 = nt - 1
let dt = time[i1] - time[i0]

* means from running integrals
* A source's branch current rings from point to point: it is integrated, never resampled.
let sv = integ(-vdd#branch)
let ia = (sv[im] - sv[i0])/(time[im] - time[i0])
let ib = (sv[i1] - sv[im])/(time[i1] - time[im])
let ivdd = (sv[i1] - sv[i0])/dt
let sr = integ(-vrefs#branch)
let iref = (sr[i1] - sr[i0])/dt

* bias block's own supply current
* ngspice gives a pfet's drain current positive from source to drain
let ib_p = @m.xdut.xbias.xmp0.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]
let ib_p = ib_p + @m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmp4.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmp5.msky130_fd_pr__pfet_01v8[id]
let ib_n = @m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbias.xmn3.msky130_fd_pr__nfet_01v8[id]
let sb = integ(ib_p + ib_n)
let ibias = (sb[i1] - sb[i0])/dt
let awake = (v(xdut.ena)[i1] gt vsup - 0.02) and (v(xdut.vgcg)[i1] gt 0.5)
let oks = abs(ia - ib) lt 0.002*abs(ivdd)
if awake = 0
  echo "ERROR: the circuit is not awake 2 us after the EN edge: no active power"
else
  if oks = 0
    echo "ERROR: the supply current is still moving 2 us after the EN edge (halves $&ia A, $&ib A): no active power"
  else
    let p = 1e3*vsup*(ivdd + iref)
    let u = 1e3*ivdd
    let r = 1e6*iref
    let b = 1e6*ibias
    let c = 1e3*(ivdd - ibias)
    echo "p_active_mw = $&p"
    echo "i_vdd_ma = $&u"
    echo "i_ref_ua = $&r"
    echo "i_bias_ua = $&b"
    echo "i_core_ma = $&c"
  end
end
.endc
.end
