osabalna codesweep

* --- Include
.include spice/osabalna.spice
.include benches/fixture.spice

* --- Parameters
.csparam cnom = {c_nom}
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
set fail = 0
set mono = 1
set maxstep = 0
set imbprev = 0
set outnprev = 0
set imb0 = 0
set imb15 = 0
set imbc = 0
set seenc = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let cc = $c
  let b0 = vsup*(cc - 2*floor(cc/2))
  let b1 = vsup*(floor(cc/2) - 2*floor(cc/4))
  let b2 = vsup*(floor(cc/4) - 2*floor(cc/8))
  let b3 = vsup*floor(cc/8)
  alter @vt0[dc] = $&b0
  alter @vt1[dc] = $&b1
  alter @vt2[dc] = $&b2
  alter @vt3[dc] = $&b3
  op
  let okop = (v(rfin) gt 0.2) and (v(rfin) lt vsup) and (v(outp) gt 0.2) and (v(outp) lt vsup) and (v(outn) gt 0.2) and (v(outn) lt vsup)
  set okc = "$&okop"
  let mp = 0
  let mn = 0
  if $okc eq 0
    let rdc = v(rfin)
    echo "ERROR: code $c: the operating point is out of range (v(rfin) = $&rdc): no figures at this code"
    set fail = 1
  else
    ac lin 1 915e6 915e6
    let mp = mag(v(outp))
    let mn = mag(v(outn))
  end
  if $okc ne 0 and mp gt 0 and mn gt 0
    let imb = db(mp/mn)
    let ph = 180/pi*(ph(v(outp)) - ph(v(outn)))
    let phw = ph - 360*floor(ph/360)
    echo "imbalance_code{$c}_db = $&imb"
    echo "phase_code{$c}_deg = $&phw"
    if cc gt 0
      let st = abs(imb - $imbprev)
      if st gt $maxstep
        set maxstep = "$&st"
      end
      if imb ge $imbprev or mn le $outnprev
        set mono = 0
      end
    end
    set imbprev = "$&imb"
    set outnprev = "$&mn"
    if cc eq 0
      set imb0 = "$&imb"
    end
    if cc eq 15
      set imb15 = "$&imb"
    end
    if abs(cc - cnom) lt 0.5
      set imbc = "$&imb"
      set seenc = 1
    end
  else
    if $okc ne 0
      echo "ERROR: code $c: an output is zero: no figures at this code"
      set fail = 1
    end
  end
  destroy all
end
if $fail eq 0 and $seenc eq 1
  let rlo = $imb0 - $imbc
  let rhi = $imb15 - $imbc
  echo "c_nom = $&cnom"
  echo "imbalance_cnom_db = $imbc"
  echo "range_low_db = $&rlo"
  echo "range_high_db = $&rhi"
  echo "max_step_db = $maxstep"
  echo "monotonic = $mono"
else
  echo "ERROR: a code failed, or c_nom is not a code from 0 to 15: no range, step or monotonic figure"
end
.endc
.end
