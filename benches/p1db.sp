osabalna p1db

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
VT0 trim0 0 {trim0_v}
VT1 trim1 0 {trim1_v}
VT2 trim2 0 {trim2_v}
VT3 trim3 0 {trim3_v}
* amplitude set from the control block by alter, one power a transient
VS s 0 dc 0 ac 1 sin(0 0 915e6)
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

* 64 samples a cycle, 230 cycles settling, 20 measured
* The CS gate's mean returns through R_B in about 250 ns: after 230 cycles the gain near P1dB reads
* 0.01 to 0.03 dB under a run settled for 3 us, so P1dB reads at most 0.15 dB low.
* The simulator steps at most a 32nd of a cycle; the measure reads the run linearized to a 64th.
set f0 = 915e6
set nset = 230
set nmeas = 20
let tper = 1/$f0
let tstp = tper/64
let tmx = tper/32
set tmx = "$&tmx"
let tsta = $nset*tper
let tsto = ($nset + $nmeas)*tper
set tstp = "$&tstp"
set tsta = "$&tsta"
set tsto = "$&tsto"
let nwin = 64*$nmeas
set nwin = "$&nwin"

* operating point
op
let rdc = v(rfin)
let vo1 = v(outp)
let vo2 = v(outn)
let okop = (v(rfin) gt 0.2) and (v(rfin) lt vsup) and (v(outp) gt 0.2) and (v(outp) lt vsup) and (v(outn) gt 0.2) and (v(outn) lt vsup)
set okop = "$&okop"
echo "rfin_dc_v = $&rdc"
if $okop eq 0
  echo "ERROR: the operating point is out of range (v(rfin) = $&rdc, v(outp) = $&vo1, v(outn) = $&vo2): no P1dB"
  quit
end

* AC gain, against which the transient's small-signal gain is checked
ac lin 1 915e6 915e6
let gac = db(mag(v(outp) - v(outn))/mag(v(rfin)))
set gac = "$&gac"
echo "gain_ac_rfin_db = $gac"
destroy all
.endc

* search for the 1 dB point
.include benches/p1db_search.inc
.end
