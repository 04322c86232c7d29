osabalna wakeup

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
* -40 dBm available: 6.325 mV open-circuit
VS s 0 dc 0 sin(0 6.3246m {f0})
* source at 290 K: ngspice takes a resistor's temp as an offset from TNOM
RS s a 50 temp=-10.15
CDC a rfin 100p
CPAD rfin 0 0.5p

* --- DUT
Xdut vdd 0 rfin outp outn iref en trim0 trim1 trim2 trim3 osabalna
XLP outp mixer_load
XLN outn mixer_load

* --- Control
.control

* 40 points a cycle, EN edge after 200 cycles, final value 3 us later
* The simulator steps at most a 20th of a cycle; the measure reads the run linearized to a 40th.
* Halving the steps moves t_wake by less than a cycle and the final gain by under 0.01 dB.
let tper = 1/915e6
let w = 2*pi*915e6
let n0 = 200
let nfin = 2745
let tstp = tper/40
let tmx = tper/20
let tsto = (n0 + nfin + 3)*tper
set tstp = "$&tstp"
set tmx = "$&tmx"
set tsto = "$&tsto"

* power-down operating point
op
let okpd = (abs(v(xdut.vgcg)) lt 0.02) and (abs(v(xdut.vbcs)) lt 0.02) and (abs(v(xdut.vcas)) lt 0.02) and (abs(v(xdut.vbsf)) lt 0.02)
let okpd = okpd and (v(xdut.vbp) gt vsup - 0.02) and (v(xdut.vbpc) gt vsup - 0.02) and (v(xdut.ena) lt 0.02) and (abs(i(VDD)) lt 10u)
if okpd = 0
  echo "ERROR: the power-down operating point is not at its levels (lines at VSS, PMOS gates at VDD, supply under 10 uA): no wake-up time"
  quit
end

save v(outp) v(outn) v(rfin) v(xdut.gcs) v(xdut.vbcs) v(xdut.xpd.fsn) v(xdut.vgcg) v(xdut.vbp) v(xdut.ena) vdd#branch
tran $tstp $tsto 0 $tmx

* power-down state before the edge
* A failed op turns into a transient one unseen, so the levels are checked again here. The supply
* current is the running integral over the simulator's own points: a source's branch current rings
* from point to point and is never read from resampled values.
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

* whole transient on 40 points a cycle
linearize
if length(time) lt 40*(n0 + nfin + 2)
  echo "ERROR: the transient stopped short: no wake-up time"
  quit
end
.endc

* amplitude cycle by cycle, t_wake
.include benches/wakeup_measure.inc

.control

* RFIN, CS gate and fast-start, cycle means
let gm = integ(v(xdut.gcs) - v(xdut.vbcs))
let fm = integ(v(xdut.xpd.fsn))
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

* fast-start end
* the first cycle whose mean is under VDD/2 after one over it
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
