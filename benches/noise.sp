osabalna noise

* --- Include
.include spice/osabalna.spice
.include benches/fixture.spice

* --- Parameters
.csparam vsup = {vdd}

* --- Force
VDD vdd 0 {vdd}
VREFS vref 0 {vdd}
IREF vref iref 50u
VEN en 0 {vdd}
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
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
* Every code, one after another: the post script judges the corner's window.
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15

  * trim pins at this code
  let cc = $c
  let b0 = vsup*(cc - 2*floor(cc/2))
  let b1 = vsup*(floor(cc/2) - 2*floor(cc/4))
  let b2 = vsup*(floor(cc/4) - 2*floor(cc/8))
  let b3 = vsup*floor(cc/8)
  alter @vt0[dc] = $&b0
  alter @vt1[dc] = $&b1
  alter @vt2[dc] = $&b2
  alter @vt3[dc] = $&b3

  * noise at 915 MHz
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
    echo "noise_factor_c$c = $&f"
    echo "nf_915_db_c$c = $&nf"
  end

  * every generator, for the ranking in this run's folder
  print all > noise_terms_c{$c}.txt
  destroy all
end
.endc
.end
