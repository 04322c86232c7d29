osabalna sparam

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

  * S11 from 400 MHz to 1 GHz
  * with 1 V behind 50 ohm, S11 = 2·v(a) - 1 at the port
  ac lin 121 400e6 1e9
  let s11 = 2*v(a) - 1
  let s11db = db(s11)
  let worst = vecmax(s11db)
  meas ac s11_915 find s11db at=915e6

  * RFIN as R parallel C at 915 MHz, pad included
  let yin = -i(VS)/v(rfin)
  let gin = real(yin)
  let bin = imag(yin)
  meas ac g915 find gin at=915e6
  meas ac b915 find bin at=915e6
  let rin = 1/g915
  let cin = 1e12*b915/(2*pi*915e6)

  * figures
  if length(s11db) < 61
    echo "ERROR: fewer than 61 points in the S11 sweep"
  else
    echo "s11_max_db_c$c = $&worst"
    echo "s11_915_db_c$c = $&s11_915"
    echo "rin_915_ohm_c$c = $&rin"
    echo "cin_915_pf_c$c = $&cin"
  end
  destroy all
end
.endc
.end
