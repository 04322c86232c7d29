osabalna core gain

* --- Include
* bias and power-down from their schematics, the core from its extraction
.include spice/lna_bias.spice
.include spice/lna_pd.spice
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
op
* gain at 915 MHz
ac lin 1 915e6 915e6
let gd = mag(v(outp) - v(outn))/mag(v(rfin))
if gd > 0
  let gain = db(gd)
  echo "gain_915_db = $&gain"
else
  echo "ERROR: the differential output is zero: no gain figure"
end
.endc
.end
