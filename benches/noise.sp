osabalna noise: noise figure at 915 MHz and its largest contributors
* Specification Part 2: IEEE noise figure, source resistor at 290 K (instance temperature
* 16.85 C; the deck checks the simulated temperature from the resistor's own noise), NF = 10 log10 of the total input-referred noise over the source resistor's own, from
* .noise at 915 MHz on v(OUTP,OUTN). Same fixture as the ac bench; TRIM at c_nom.
* Prints: nf_915_db and noise_factor (F), and writes every generator's output noise to
* noise_terms.txt in the run's folder; then benches/noise_post.tcl ranks every device's share of
* the output noise, each as its term in the noise factor (F - 1 = sum of the terms), and prints
* the eight largest as contrib_<rank>_f with the device's name beside it (R11: the budget's terms
* are checked against it).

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
* RS at 290 K: ngspice 45 reads a resistor's instance temp as an offset from TNOM (27 C), so
* temp=-10.15 puts it at 16.85 C (290 K); the noise bench measures and checks that.
RS s a 50 temp=-10.15
CDC a rfin 100p
CPAD rfin 0 0.5p

* --- DUT
Xdut vdd 0 rfin outp outn iref en trim0 trim1 trim2 trim3 osabalna
XLP outp mixer_load
XLN outn mixer_load

* --- Control
.control
noise v(outp,outn) VS lin 1 915e6 915e6 1
setplot noise1
* the source resistor's own noise, 4kT0·Rs at 290 K, referred to VS as inoise is
let ns = sqrt(4*1.380649e-23*290*50)
let f = (inoise_spectrum/ns)^2
let nf = 10*log10(f)
* the source resistor's temperature as simulated, from its own share of the output noise
let trs = 290*(onoise_rs/onoise_spectrum)^2*f
if abs(trs - 290) > 0.05
  echo "ERROR: the source resistor sits at $&trs K, not 290 K: no noise figure"
else
  echo "noise_factor = $&f"
  echo "nf_915_db = $&nf"
end
* every generator's output noise, for benches/noise_post.tcl (in the run's own folder)
print all > noise_terms.txt
.endc
.end
