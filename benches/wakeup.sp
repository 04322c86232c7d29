osabalna wakeup: wake-up time from the EN edge until the gain stays within 1 dB of its final value
* Specification Part 2, "wake-up": transient with EN rising at t0 (1 ns edge) from a settled
* power-down state and a -40 dBm 915 MHz tone applied throughout; the amplitude of the
* differential output v(OUTP) - v(OUTN) measured cycle by cycle; t_wake is the time from t0 after
* which it stays within 1 dB of its value 3 us later. Fixture as the ac bench (source 50 ohm at
* 290 K through a 100 pF DC block, 0.5 pF pad, each output loaded by the mixer's switch pair, IREF
* 50 uA from its own supply at VDD, TRIM at c_nom).
* -40 dBm available from 50 ohm: open-circuit amplitude sqrt(8·50·1e-7 W) = 6.325 mV.
* Power-down state: EN is low from t = 0, so the transient starts from the power-down operating
* point. That point is taken first as an op and checked (the lines at their rails, the supply
* current under 10 uA), and checked again in the transient just before t0 (a failed op turns into
* a transient one unseen): on a failure, an ERROR and no figure.
* Cycle by cycle: 40 samples a cycle (27.3 ps, also the largest time step), t0 = 200 cycles; for
* cycle k the fundamental's in-phase and quadrature parts are the projections of the output on
* cos and sin over that whole cycle, the quadrature part corrected for the output's drift (the
* slope between the means of cycle k and k+1: a ramp s adds -2s/w to it). The final value is the
* mean amplitude of the 20 cycles that end 3 us after t0; t_wake is the end of the last cycle in
* [t0, t0 + 3 us] whose amplitude lies more than 1 dB from it. If the output has no such cycle (it
* was never out of the band, so the start was not measured) or the final gain is under 0 dB
* (the amplifier never woke), the bench prints an ERROR and no figure.
* Prints: t_wake_ns; amp_final_mv, gain_final_db (over the fundamental of v(RFIN), same window);
* and, for design review R8, at t0 + 0, 25, 50, 75, 100, 150, 200, 300, 500, 1000 and 3000 ns
* (means over the cycle that starts there): rfin_v_t<ns>, gcs_vbcs_mv_t<ns> = v(gcs) - v(vbcs),
* fs_v_t<ns> (the fast-start switch's NMOS gate, lna_pd) and amp_db_t<ns> (amplitude over its
* final value); fs_end_ns, the first cycle whose mean of that gate is back under VDD/2.

* --- Include
.include spice/osabalna.spice
.include benches/fixture.spice

* --- Parameters
.param f0 = 915e6
.param t0 = {200/f0}
.csparam vsup = {vdd}

* --- Force
VDD vdd 0 {vdd}
VREFS vref 0 {vdd}
IREF vref iref 50u
VEN en 0 pwl(0 0 {t0} 0 {t0 + 1n} {vdd})
VT0 trim0 0 {trim0_v}
VT1 trim1 0 {trim1_v}
VT2 trim2 0 {trim2_v}
VT3 trim3 0 {trim3_v}
VS s 0 dc 0 sin(0 6.3246m {f0})
* RS at 290 K: ngspice 45 reads a resistor's instance temp as an offset from TNOM (27 C).
RS s a 50 temp=-10.15
CDC a rfin 100p
CPAD rfin 0 0.5p

* --- DUT
Xdut vdd 0 rfin outp outn iref en trim0 trim1 trim2 trim3 osabalna
XLP outp mixer_load
XLN outn mixer_load

* --- Control
.control
let tper = 1/915e6
let w = 2*pi*915e6
let n0 = 200
let nfin = 2745
let tstp = tper/40
let tsto = (n0 + nfin + 3)*tper
set tstp = "$&tstp"
set tsto = "$&tsto"

* the power-down operating point
op
let okpd = (abs(v(xdut.vgcg)) lt 0.02) and (abs(v(xdut.vbcs)) lt 0.02) and (abs(v(xdut.vcas)) lt 0.02) and (abs(v(xdut.vbsf)) lt 0.02)
let okpd = okpd and (v(xdut.vbp) gt vsup - 0.02) and (v(xdut.vbpc) gt vsup - 0.02) and (v(xdut.ena) lt 0.02) and (abs(i(VDD)) lt 10u)
if okpd = 0
  echo "ERROR: the power-down operating point is not at its levels (lines at VSS, PMOS gates at VDD, supply under 10 uA): no wake-up time"
  quit
end

save v(outp) v(outn) v(rfin) v(xdut.gcs) v(xdut.vbcs) v(xdut.xpd.fsn) v(xdut.vgcg) v(xdut.vbp) v(xdut.ena) vdd#branch
tran $tstp $tsto 0 $tstp
* the power-down state as the transient has it, over the 100 ns before t0: node levels at its end
* and the mean supply current from the running integral over the simulator's own points (a
* source's branch current rings from point to point, so it is never read from resampled values)
let nt = length(time)
let ta = (n0*tper) - 100n
let tb = (n0*tper) - 1n
let ka = floor(nt - mean(time ge ta)*nt + 0.5)
let kb = floor(nt - mean(time ge tb)*nt + 0.5)
let sv = integ(vdd#branch)
let ip_pd = (sv[kb] - sv[ka])/(time[kb] - time[ka])
let vg_pd = v(xdut.vgcg)[kb]
let vp_pd = v(xdut.vbp)[kb]
let ve_pd = v(xdut.ena)[kb]
let okpd = (abs(vg_pd) lt 0.02) and (vp_pd gt vsup - 0.02) and (ve_pd lt 0.02) and (abs(ip_pd) lt 10u)
if okpd = 0
  echo "ERROR: the transient does not start from power-down (vgcg = $&vg_pd, vbp = $&vp_pd, ena = $&ve_pd, supply = $&ip_pd A): no wake-up time"
  quit
end
linearize
let tt = time
if length(tt) lt 40*(n0 + nfin + 2)
  echo "ERROR: the transient stopped short: no wake-up time"
  quit
end
let d = v(outp) - v(outn)
let ic = integ(d*cos(w*tt))
let is = integ(d*sin(w*tt))
let im = integ(d)
let rc = integ(v(rfin)*cos(w*tt))
let rs = integ(v(rfin)*sin(w*tt))
let rm = integ(v(rfin))
let gm = integ(v(xdut.gcs) - v(xdut.vbcs))
let fm = integ(v(xdut.xpd.fsn))
let ncyc = n0 + nfin
let amp = vector(ncyc)
let k = n0 - 2
while k < ncyc
  let i0 = 40*k
  let i1 = i0 + 40
  let a = 2/tper*(ic[i1] - ic[i0])
  let b = 2/tper*(is[i1] - is[i0])
  let sl = (im[i1 + 40] - 2*im[i1] + im[i0])/(tper*tper)
  let b = b + 2*sl/w
  let amp[k] = sqrt(a*a + b*b)
  let k = k + 1
end

* the final value: the 20 cycles that end 3 us after t0
let afin = 0
let arin = 0
let k = ncyc - 20
while k < ncyc
  let i0 = 40*k
  let i1 = i0 + 40
  let a = 2/tper*(rc[i1] - rc[i0])
  let b = 2/tper*(rs[i1] - rs[i0])
  let sl = (rm[i1 + 40] - 2*rm[i1] + rm[i0])/(tper*tper)
  let b = b + 2*sl/w
  let arin = arin + sqrt(a*a + b*b)/20
  let afin = afin + amp[k]/20
  let k = k + 1
end

* the last cycle out of the 1 dB band
let klast = -1
let k = ncyc - 1
while k ge n0
  if abs(20*log10(amp[k]/afin)) gt 1
    let klast = k
    break
  end
  let k = k - 1
end

let gfin = 20*log10(afin/arin)
if klast lt n0
  echo "ERROR: no cycle after t0 lies outside 1 dB of the final amplitude: the start was not measured, no wake-up time"
else
  if gfin lt 0
    echo "ERROR: the final gain is $&gfin dB: the amplifier did not wake, no wake-up time"
  else
    let twake = 1e9*(klast + 1 - n0)*tper
    let afmv = 1e3*afin
    echo "t_wake_ns = $&twake"
    echo "amp_final_mv = $&afmv"
    echo "gain_final_db = $&gfin"
  end
end

* design review R8: RFIN, the CS gate against vbcs and the fast-start, cycle means
foreach tn 0 25 50 75 100 150 200 300 500 1000 3000
  let k = n0 + floor($tn*1e-9/tper)
  if k gt ncyc - 1
    let k = ncyc - 1
  end
  let i0 = 40*k
  let i1 = i0 + 40
  let r_v = (rm[i1] - rm[i0])/tper
  let g_mv = 1e3*(gm[i1] - gm[i0])/tper
  let f_v = (fm[i1] - fm[i0])/tper
  let a_db = 20*log10(amp[k]/afin)
  echo "rfin_v_t$tn = $&r_v"
  echo "gcs_vbcs_mv_t$tn = $&g_mv"
  echo "fs_v_t$tn = $&f_v"
  echo "amp_db_t$tn = $&a_db"
end
* the fast-start's end: the first cycle, after one with the switch's gate over VDD/2, whose mean
* is under VDD/2 (1.1 ns resolution)
let kon = -1
let koff = -1
let k = n0
while k lt ncyc
  let f_v = (fm[40*k + 40] - fm[40*k])/tper
  if kon lt 0 and f_v gt vsup/2
    let kon = k
  end
  if kon ge 0 and f_v lt vsup/2
    let koff = k
    break
  end
  let k = k + 1
end
if koff lt 0
  echo "ERROR: the fast-start's gate never rose and fell through VDD/2: no fs_end_ns"
else
  let fsend = 1e9*(koff - n0)*tper
  echo "fs_end_ns = $&fsend"
end
.endc
.end
