osabalna plot_freq

* --- Include
.include spice/osabalna.spice
.include benches/fixture.spice

* --- Force
VDD vdd 0 {vdd}
VREFS vref 0 {vdd}
IREF vref iref 50u
VEN en 0 {vdd}
VT0 trim0 0 {trim0_v}
VT1 trim1 0 {trim1_v}
VT2 trim2 0 {trim2_v}
VT3 trim3 0 {trim3_v}
VS s 0 dc 0 ac 1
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
* 5 MHz steps: 915 MHz is point 123, 400 MHz point 20, 1 GHz point 140
let n915 = 123
let nlo = 20
let nhi = 140

* gain and S11
ac lin 181 300e6 1.2e9
let gain_db = db(mag(v(outp) - v(outn))/mag(v(rfin)))
let s11_db = db(2*v(a) - 1)
let fr = real(frequency)
if length(fr) ne 181 or abs(fr[n915] - 915e6) gt 1 or abs(fr[nlo] - 400e6) gt 1 or abs(fr[nhi] - 1e9) gt 1
  echo "ERROR: the ac sweep does not hold 181 points on the 5 MHz grid: no curves"
  quit
end
wrdata ac.dat gain_db s11_db
let g915 = gain_db[n915]
let sband = s11_db[nlo,nhi]
let smax = vecmax(sband)
echo "points_ac = 181"
echo "gain_915_db = $&g915"
echo "s11_max_db = $&smax"

* noise figure
noise v(outp,outn) VS lin 181 300e6 1.2e9 1
setplot noise1
let fn = real(frequency)
if length(fn) ne 181 or abs(fn[n915] - 915e6) gt 1
  echo "ERROR: the noise sweep does not hold 181 points on the 5 MHz grid: no curve"
  quit
end
* the source resistor's own noise, 4kT0·Rs at 290 K, referred to VS as inoise is
let ns = sqrt(4*1.380649e-23*290*50)
let nf_db = 10*log10((inoise_spectrum/ns)^2)
* the source resistor's temperature as simulated, from its own share at 915 MHz
let trs = 290*(onoise_rs[n915]/onoise_spectrum[n915])^2*(inoise_spectrum[n915]/ns)^2
if abs(trs - 290) gt 0.05
  echo "ERROR: the source resistor sits at $&trs K, not 290 K: no noise figure"
  quit
end
wrdata nf.dat nf_db
let nf915 = nf_db[n915]
echo "points_nf = 181"
echo "nf_915_db = $&nf915"
.endc
.end
