* P1dB search
* Needs f0, nset and nmeas (cycles of settling and of measure), tstp, tmx (the largest step),
* tsta, tsto, nwin and gac (the AC gain over v(rfin)) set, and the source VS, the nodes rfin,
* outp and outn.
.control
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
  tran $tstp $tsto $tsta $tmx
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
