osabalna ac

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

  * output DC and the load's margin over its threshold
  op
  let vop = v(outp)
  let von = v(outn)
  let vovp = 1000*(vop - @m.xlp.xl1.msky130_fd_pr__nfet_01v8[vth])
  let vovn = 1000*(von - @m.xln.xl1.msky130_fd_pr__nfet_01v8[vth])
  let vovmin = vovp
  if vovn < vovp
    let vovmin = vovn
  end
  echo "vout_p_dc_c$c = $&vop"
  echo "vout_n_dc_c$c = $&von"
  echo "load_vov_p_mv_c$c = $&vovp"
  echo "load_vov_n_mv_c$c = $&vovn"
  echo "load_vov_mv_c$c = $&vovmin"
  set vovmin = "$&vovmin"

  * paths at 915 MHz
  ac lin 1 915e6 915e6
  let hp = v(outp)/v(rfin)
  let hn = v(outn)/v(rfin)
  let gd = mag(v(outp) - v(outn))/mag(v(rfin))
  let gcg = db(hp)
  let gcs = db(hn)
  let imb = gcg - gcs
  let ph = 180/pi*(ph(hp) - ph(hn))
  let phw = ph - 360*floor(ph/360)
  let kd = mag(v(xdut.gcs))/mag(v(rfin))

  * drains' time constants from their phase lags
  let w915 = 2*pi*915e6
  let tcg = 1e12*tan(-ph(v(xdut.xcore.outcg)/v(rfin)))/w915
  let tcs = 1e12*tan(-ph(-v(xdut.xcore.outcs)/v(xdut.gcs)))/w915
  let tdf = tcg - tcs
  echo "gain_cg_db_c$c = $&gcg"
  echo "gain_cs_db_c$c = $&gcs"
  echo "imbalance_db_c$c = $&imb"
  echo "phase_deg_c$c = $&phw"
  echo "k_div_c$c = $&kd"
  echo "tau_cg_ps_c$c = $&tcg"
  echo "tau_cs_ps_c$c = $&tcs"
  echo "tau_diff_ps_c$c = $&tdf"

  * gain, only with the load biased on
  * A code without it fails the post script only if the corner's window holds that code.
  if $vovmin < 100
    echo "code $c: an output sits less than 100 mV over the load switches' threshold: no gain figure"
  else
    if gd > 0
      let gain = db(gd)
      echo "gain_915_db_c$c = $&gain"
    else
      echo "ERROR: the differential output is zero: no gain figure"
    end
  end
  destroy all
end
.endc
.end
