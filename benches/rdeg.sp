osabalna rdeg: DC resistance of the degeneration array at codes 0, c_nom and 15
* Design review R10: the switch and the contacts are the size of Rdeg, so Rdeg(code) is probed on
* the schematic with every part of a unit counted (resistor body, contacts through the model's r,
* switch). Three instances of lna_degen, EN high, TRIM3..0 at code 0, at c_nom (fixture.spice's
* trim*_v) and at 15; each is fed 8 mA DC into src (the CS current that lna_bias sets) and
* Rdeg = v(src)/I, VSS at 0 V.
* With identical units, 1/Rdeg = (n0 + code)/R_unit, so the two end codes give
* R_unit = 15/(1/Rdeg(15) - 1/Rdeg(0)) and n0 = R_unit/Rdeg(0); the formula's value at c_nom is
* printed beside the probed one. The switch's share of one unit is the drop across the first base
* unit's switch (node n_en_0 of lna_degen) over the unit's whole drop, at c_nom.
* Prints: rdeg_code0_ohm, rdeg_cnom_ohm, rdeg_code15_ohm, r_unit_ohm, n0_fit,
* rdeg_cnom_formula_ohm, switch_share (0..1), r_switch_ohm (share times R_unit), c_nom.

* --- Include
.include benches/fixture.spice

* --- Parameters
.param iforce = 8m
.csparam iforce = {iforce}
.csparam cnom = {c_nom}

* --- Force
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VT0 trim0 0 {trim0_v}
VT1 trim1 0 {trim1_v}
VT2 trim2 0 {trim2_v}
VT3 trim3 0 {trim3_v}
I0 0 src0 {iforce}
IC 0 srcc {iforce}
I15 0 src15 {iforce}

* --- DUT
* code 0: TRIM3..0 low
Xd0 src0 0 en 0 0 0 0 lna_degen
* c_nom: TRIM3..0 from the fixture
Xdc srcc 0 en trim0 trim1 trim2 trim3 lna_degen
* code 15: TRIM3..0 high
Xd15 src15 0 en en en en en lna_degen

* --- Control
.control
op
let r0 = v(src0)/iforce
let rc = v(srcc)/iforce
let r15 = v(src15)/iforce
let vu = v(srcc)
let vsw = v(xdc.n_en_0)
if r0 gt 0 and rc gt 0 and r15 gt 0 and r0 gt r15
  let runit = 15/(1/r15 - 1/r0)
  let n0 = runit/r0
  let rform = runit/(n0 + cnom)
  let share = vsw/vu
  let rsw = share*runit
  echo "c_nom = $&cnom"
  echo "rdeg_code0_ohm = $&r0"
  echo "rdeg_cnom_ohm = $&rc"
  echo "rdeg_code15_ohm = $&r15"
  echo "r_unit_ohm = $&runit"
  echo "n0_fit = $&n0"
  echo "rdeg_cnom_formula_ohm = $&rform"
  if share gt 0 and share lt 1
    echo "switch_share = $&share"
    echo "r_switch_ohm = $&rsw"
  else
    echo "ERROR: the switch's drop is not inside the unit's: no switch share"
  end
else
  echo "ERROR: the array does not conduct, or code 15 is not below code 0: no resistance figures"
end
.endc
.end
