osabalna p1db: input 1 dB compression point at 915 MHz
* Specification Part 2, "input P1dB": transient at 915 MHz, fixture as the ac bench (source 50 ohm
* at 290 K through a 100 pF DC block, 0.5 pF pad, each output loaded by the mixer's switch pair,
* IREF 50 uA from VDD, EN high, TRIM at c_nom).
* Input power P is the available power of the 50 ohm source: Vpeak = sqrt(8·50·P). The gain at P
* is 20 log10(|Vd1|/(Vpeak/2)), Vd1 the fundamental of v(OUTP) - v(OUTN) from a DFT over 20 whole
* cycles after 230 cycles (251 ns) of settling, on 64 samples a cycle (17.1 ps, also the largest
* time step); Vpeak/2 is the port voltage of a matched input.
* The slowest node that the signal moves is the CS gate, whose mean returns to vbcs through R_B
* with a time constant near 250 ns at tt: after 251 ns the gain near P1dB read 0.01 to 0.03 dB
* below that of a run settled for 3 us (tt, two versions of the circuit), so P1dB reads at most
* about 0.15 dB low (the harder case).
* Each power is its own transient from the operating point (the op is checked first: RFIN and both
* outputs between 0.2 V and VDD). Small-signal gain: the same measure at -40 dBm; its form over
* v(RFIN) must agree with an AC run at 915 MHz within 0.1 dB, else the transient is not at the
* operating point (a bias loop that oscillates, a failed op) and the bench prints an ERROR.
* Search: -15, -10, -5, 0 dBm until the gain has fallen 1 dB below the small-signal gain; then
* regula-falsi steps on the compression against linear power (third-order compression is linear
* in P), at most two, until one lands within 0.05 dB of -1 dB; P1dB is the interpolation, in
* linear power, between the last two powers that bracket -1 dB. If the gain has not fallen 1 dB
* at 0 dBm, the bench prints an ERROR and no P1dB.
* Prints: rfin_dc_v; gain_ac_rfin_db (AC, |v(OUTP) - v(OUTN)|/|v(RFIN)|, as the ac bench's
* gain_915_db); gain_ss_db (available-power form above, at -40 dBm) and gain_ss_rfin_db (|Vd1| over
* the fundamental of v(RFIN)); for each transient k = 1.. in the order run, step<k>_pin_dbm and
* step<k>_gain_db; ip1db_dbm.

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
* RS at 290 K: ngspice 45 reads a resistor's instance temp as an offset from TNOM (27 C).
RS s a 50 temp=-10.15
CDC a rfin 100p
CPAD rfin 0 0.5p

* --- DUT
Xdut vdd 0 rfin outp outn iref en trim0 trim1 trim2 trim3 osabalna
XLP outp mixer_load
XLN outn mixer_load

* --- Control
.control
* 64 samples a cycle (17.1 ps, 5th harmonic at 13 samples), 230 cycles settling, 20 measured
set f0 = 915e6
set nset = 230
set nmeas = 20
let tper = 1/$f0
let tstp = tper/64
let tsta = $nset*tper
let tsto = ($nset + $nmeas)*tper
set tstp = "$&tstp"
set tsta = "$&tsta"
set tsto = "$&tsto"
let nwin = 64*$nmeas
set nwin = "$&nwin"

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
ac lin 1 915e6 915e6
let gac = db(mag(v(outp) - v(outn))/mag(v(rfin)))
set gac = "$&gac"
echo "gain_ac_rfin_db = $gac"
destroy all

save v(outp) v(outn) v(rfin)
* state: 0 small signal, 1 ladder, 2 refining, 3 done, 9 failed
set state = 0
set k = 0
set li = 0
set nref = 0
set pin = -40
set gss = 0
while $state lt 3
  let vpk = sqrt(8*50*1e-3*10^($pin/10))
  alter @vs[sin] = [ 0 $&vpk $f0 ]
  set okrun = 0
  tran $tstp $tsto $tsta $tstp
  linearize v(outp) v(outn) v(rfin)
  let w = 2*pi*$f0
  let tw = time[0,$nwin - 1]
  let vd = v(outp)[0,$nwin - 1] - v(outn)[0,$nwin - 1]
  let vi = v(rfin)[0,$nwin - 1]
  let ad = 2*mean(vd*cos(w*tw))
  let bd = 2*mean(vd*sin(w*tw))
  let ai = 2*mean(vi*cos(w*tw))
  let bi = 2*mean(vi*sin(w*tw))
  let md = sqrt(ad*ad + bd*bd)
  let mi = sqrt(ai*ai + bi*bi)
  if length(tw) eq $nwin and md gt 0 and mi gt 0
    set okrun = 1
    let g = db(md/(vpk/2))
    let gi = db(md/mi)
    set g = "$&g"
    set gi = "$&gi"
  end
  destroy all
  if $okrun eq 0
    echo "ERROR: the transient at $pin dBm failed or its output is zero: no P1dB"
    set state = 9
    break
  end
  let kk = $k + 1
  set k = "$&kk"
  echo "step{$k}_pin_dbm = $pin"
  echo "step{$k}_gain_db = $g"
  if $state eq 0
    set gss = "$g"
    echo "gain_ss_db = $g"
    echo "gain_ss_rfin_db = $gi"
    set plo = $pin
    set clo = 0
    set state = 1
    let dga = abs($gi - $gac)
    if dga gt 0.1
      echo "ERROR: the transient's small-signal gain is $&dga dB from the AC gain: not at the operating point, no P1dB"
      set state = 9
    end
  else
    let c = $g - $gss
    set c = "$&c"
    if c le -1
      set phi = $pin
      set chi = $c
    else
      set plo = $pin
      set clo = $c
    end
    if $state eq 2
      let nr = $nref + 1
      set nref = "$&nr"
      if abs(c + 1) le 0.05 or $nref ge 2
        set state = 3
      end
    end
    if $state eq 1 and c le -1
      set state = 2
    end
  end
  if $state eq 1
    let nli = $li + 1
    set li = "$&nli"
    if $li eq 1
      set pin = -15
    end
    if $li eq 2
      set pin = -10
    end
    if $li eq 3
      set pin = -5
    end
    if $li eq 4
      set pin = 0
    end
    if $li eq 5
      echo "ERROR: the gain has not fallen 1 dB below its small-signal value at 0 dBm: no P1dB"
      set state = 9
    end
  end
  if $state eq 2
    let xlo = 10^($plo/10)
    let xhi = 10^($phi/10)
    let xn = xlo + (-1 - $clo)*(xhi - xlo)/($chi - $clo)
    let pn = 10*log10(xn)
    set pin = "$&pn"
  end
end
if $state eq 3
  let xlo = 10^($plo/10)
  let xhi = 10^($phi/10)
  let xp = xlo + (-1 - $clo)*(xhi - xlo)/($chi - $clo)
  let p1 = 10*log10(xp)
  echo "ip1db_dbm = $&p1"
end
.endc
.end
