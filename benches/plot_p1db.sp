osabalna plot_p1db

* --- Include
.include spice/osabalna.spice
.include benches/fixture.spice

* --- Parameters
.param f0 = 915e6
.param tc = {1/f0}
* peak of the 50 ohm source's open-circuit voltage at p dBm available
.func vpk(p) {sqrt(8*50*1e-3*10^(p/10))}
.csparam vsup = {vdd}

* --- Force
VDD vdd 0 {vdd}
VREFS vref 0 {vdd}
IREF vref iref 50u
VEN en 0 {vdd}
VT0 trim0 0 {trim0_v}
VT1 trim1 0 {trim1_v}
VT2 trim2 0 {trim2_v}
VT3 trim3 0 {trim3_v}
* power ladder: 60 cycles a power, each step ramped over 2 cycles
VENV env 0 pwl(0 {vpk(-40)} {60*tc} {vpk(-40)} {62*tc} {vpk(-30)} {120*tc} {vpk(-30)}
+ {122*tc} {vpk(-25)} {180*tc} {vpk(-25)} {182*tc} {vpk(-20)} {240*tc} {vpk(-20)}
+ {242*tc} {vpk(-17)} {300*tc} {vpk(-17)} {302*tc} {vpk(-14)} {360*tc} {vpk(-14)}
+ {362*tc} {vpk(-12)} {420*tc} {vpk(-12)} {422*tc} {vpk(-10)} {480*tc} {vpk(-10)}
+ {482*tc} {vpk(-9)} {540*tc} {vpk(-9)} {542*tc} {vpk(-8)} {600*tc} {vpk(-8)} {602*tc} {vpk(-7)}
+ {660*tc} {vpk(-7)} {662*tc} {vpk(-6)} {720*tc} {vpk(-6)} {722*tc} {vpk(-5)} {780*tc} {vpk(-5)}
+ {782*tc} {vpk(-4)})
BS s 0 V = v(env)*sin(2*pi*915e6*time)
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
* 64 samples a cycle; each power read over its last 20 of 60 cycles
let tper = 1/915e6
let w = 2*pi*915e6
let tstp = tper/64
let tsto = 14*60*tper
set tstp = "$&tstp"
set tsto = "$&tsto"

* operating point
op
let okop = (v(rfin) gt 0.2) and (v(rfin) lt vsup) and (v(outp) gt 0.2) and (v(outp) lt vsup) and (v(outn) gt 0.2) and (v(outn) lt vsup)
if okop = 0
  echo "ERROR: the operating point is out of range: no compression curve"
  quit
end

* power ladder
save v(outp) v(outn) v(env)
tran $tstp $tsto 0 $tstp
linearize v(outp) v(outn) v(env)
let nt = length(time)
if nt lt 64*14*60
  echo "ERROR: the transient stopped short: no compression curve"
  quit
end
let pin = vector(14)
let gain = vector(14)
let d = v(outp) - v(outn)
let ic = integ(d*cos(w*time))
let is = integ(d*sin(w*time))
let k = 0
* the same powers as VENV, in its order
foreach p -40 -30 -25 -20 -17 -14 -12 -10 -9 -8 -7 -6 -5 -4
  let i0 = 64*(60*k + 40)
  let i1 = i0 + 64*20
  let vp = sqrt(8*50*1e-3*10^($p/10))
  let ve = v(env)[i0 + 640]
  if abs(ve - vp) gt 1e-6*vp
    echo "ERROR: the ladder's amplitude at step $&k is $&ve V, not the $p dBm of the list: no compression curve"
    quit
  end
  let a = 2*(ic[i1] - ic[i0])/(time[i1] - time[i0])
  let b = 2*(is[i1] - is[i0])/(time[i1] - time[i0])
  let md = sqrt(a*a + b*b)
  if md le 0
    echo "ERROR: the output at $p dBm is zero: no compression curve"
    quit
  end
  let pin[k] = $p
  let gain[k] = db(md/(vp/2))
  let k = k + 1
end
let gss = gain[0]
let glast = gain[13]
echo "points = 14"
echo "gain_ss_db = $&gss"
echo "gain_m4dbm_db = $&glast"

* curve for the plot
set tp = $curplot
setplot new
let pin_dbm = {$tp}.pin
let gain_db = {$tp}.gain
setscale pin_dbm
wrdata p1db.dat gain_db
.endc
.end
