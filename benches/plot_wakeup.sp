osabalna plot_wakeup

* --- Include
.include spice/osabalna.spice
.include benches/fixture.spice

* --- Parameters
.param f0 = 915e6
.param t0 = {100/f0}
.csparam vsup = {vdd}

* --- Force
VDD vdd 0 {vdd}
VREFS vref 0 {vdd}
IREF vref iref 50u
* EN rises after 100 cycles of power-down, 1 ns edge
VEN en 0 pwl(0 0 {t0} 0 {t0 + 1n} {vdd})
VT0 trim0 0 {trim0_v}
VT1 trim1 0 {trim1_v}
VT2 trim2 0 {trim2_v}
VT3 trim3 0 {trim3_v}
* -40 dBm available: 6.325 mV open-circuit peak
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
* 40 samples a cycle; 100 cycles before the EN edge, 1000 after
let tper = 1/915e6
let w = 2*pi*915e6
let n0 = 100
let ncyc = 1100
let tstp = tper/40
let tsto = (ncyc + 2)*tper
set tstp = "$&tstp"
set tsto = "$&tsto"

* power-down operating point
op
let okpd = (abs(v(xdut.vgcg)) lt 0.02) and (v(xdut.ena) lt 0.02) and (abs(i(VDD)) lt 10u)
if okpd = 0
  echo "ERROR: the power-down operating point is not at its levels: no wake-up curve"
  quit
end

* wake-up transient
save v(outp) v(outn) v(xdut.ena) v(xdut.vgcg)
tran $tstp $tsto 0 $tstp
linearize v(outp) v(outn) v(xdut.ena) v(xdut.vgcg)
if length(time) lt 40*(ncyc + 2)
  echo "ERROR: the transient stopped short: no wake-up curve"
  quit
end
let kb = 40*n0 - 40
if (v(xdut.ena)[kb] gt 0.02) or (abs(v(xdut.vgcg)[kb]) gt 0.02)
  echo "ERROR: the transient does not start from power-down: no wake-up curve"
  quit
end

* amplitude cycle by cycle
* The quadrature part is corrected for the output's drift: a ramp of slope s adds -2s/w to it.
let d = v(outp) - v(outn)
let ic = integ(d*cos(w*time))
let is = integ(d*sin(w*time))
let im = integ(d)
let nout = ncyc - n0 + 50
let tcyc = vector(nout)
let amp = vector(nout)
let j = 0
let k = n0 - 50
while k < ncyc
  let i0 = 40*k
  let i1 = i0 + 40
  let a = 2/tper*(ic[i1] - ic[i0])
  let b = 2/tper*(is[i1] - is[i0])
  let sl = (im[i1 + 40] - 2*im[i1] + im[i0])/(tper*tper)
  let b = b + 2*sl/w
  let amp[j] = 1e3*sqrt(a*a + b*b)
  let tcyc[j] = 1e9*(k + 1 - n0)*tper
  let j = j + 1
  let k = k + 1
end

* amplitude over the last 20 cycles
let aend = mean(amp[nout - 20, nout - 1])
let aoff = amp[49]
if aend le 0
  echo "ERROR: the output stays at zero: no wake-up curve"
  quit
end
echo "points = $&nout"
echo "amp_end_mv = $&aend"
echo "amp_off_mv = $&aoff"

* curve for the plot
set tp = $curplot
setplot new
let t_ns = {$tp}.tcyc
let amp_mv = {$tp}.amp
setscale t_ns
wrdata wakeup.dat amp_mv
.endc
.end
