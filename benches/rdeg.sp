osabalna rdeg

* --- Include
* the core as signoff supplies it, and the array's own schematic beside it
.include spice/lna_degen.spice
.include benches/fixture.spice

* --- Parameters
.csparam cnom = {c_nom}

* --- Force
* CG and followers off, the CS on from a fixed gate
* Its whole current is the core's supply current, so Rdeg = v(src)/I.
VG g 0 0.85
VC c 0 1.2
VE en 0 {vdd}
VT0 trim0 0 {trim0_v}
VT1 trim1 0 {trim1_v}
VT2 trim2 0 {trim2_v}
VT3 trim3 0 {trim3_v}
V0 vdd0 0 {vdd}
VN vddc 0 {vdd}
V15 vdd15 0 {vdd}

* --- DUT
* core at code 0, c_nom and 15
X0 vdd0 0 0 op0 on0 en 0 g c g 0 0 0 0 0 0 osabalna_core
XC vddc 0 0 opc onc en 0 g c g 0 0 trim0 trim1 trim2 trim3 osabalna_core
X15 vdd15 0 0 op15 on15 en 0 g c g 0 0 en en en en osabalna_core
R0P op0 0 1g
R0N on0 0 1g
RCP opc 0 1g
RCN onc 0 1g
R15P op15 0 1g
R15N on15 0 1g
* schematic array at the same codes, 8 mA each
I0 0 s0 8m
IC 0 sc 8m
I15 0 s15 8m
Xd0 s0 0 en 0 0 0 0 lna_degen
Xdc sc 0 en trim0 trim1 trim2 trim3 lna_degen
Xd15 s15 0 en en en en en lna_degen

* --- Control
.control
op
* Rdeg of the core at each code
let i0 = -i(v0)
let ic = -i(vn)
let i15 = -i(v15)
let r0 = v(x0.src)/i0
let rc = v(xc.src)/ic
let r15 = v(x15.src)/i15
* Rdeg of the schematic array
let q0 = v(s0)/8m
let qc = v(sc)/8m
let q15 = v(s15)/8m
if r0 gt r15 and r15 gt 0 and q0 gt q15 and q15 gt 0 and i15 gt 1m
  * R_unit from the end codes: 1/Rdeg = (n0 + code)/R_unit
  let runit = 15/(1/r15 - 1/r0)
  let qunit = 15/(1/q15 - 1/q0)
  let n0 = runit/r0
  let err = 100*(runit/qunit - 1)
  let ima = 1e3*ic
  echo "c_nom = $&cnom"
  echo "i_cs_cnom_ma = $&ima"
  echo "rdeg_code0_ohm = $&r0"
  echo "rdeg_cnom_ohm = $&rc"
  echo "rdeg_code15_ohm = $&r15"
  echo "r_unit_ohm = $&runit"
  echo "n0_fit = $&n0"
  echo "rdeg_schematic_code0_ohm = $&q0"
  echo "rdeg_schematic_cnom_ohm = $&qc"
  echo "rdeg_schematic_code15_ohm = $&q15"
  echo "r_unit_schematic_ohm = $&qunit"
  echo "r_unit_error_pct = $&err"
else
  echo "ERROR: the array does not conduct, or code 15 is not below code 0: no resistance figures"
end
.endc
.end
