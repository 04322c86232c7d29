* wake-up measure
* Needs tper, w, n0 (cycles before the EN edge) and nfin (cycles after it) and a linearized
* transient on 40 points a cycle holding v(outp), v(outn) and v(rfin).
.control

* running integrals of the output and the input
let tt = time
let d = v(outp) - v(outn)
let ic = integ(d*cos(w*tt))
let is = integ(d*sin(w*tt))
let im = integ(d)
let rc = integ(v(rfin)*cos(w*tt))
let rs = integ(v(rfin)*sin(w*tt))
let rm = integ(v(rfin))

* amplitude cycle by cycle
* A ramp s over the cycle adds -2s/w to the quadrature part: the slope between the means of
* cycles k and k+1 takes the output's drift out.
let ncyc = n0 + nfin
let amp = vector(ncyc)
let k = n0 - 2
while k < ncyc
  let i0 = 40*k
  let i1 = i0 + 40
  let a = 2/tper*(ic[i1] - ic[i0])
  let b = 2/tper*(is[i1] - is[i0])
  let sl = (im[i1 + 40] - 2*im[i1] + im[i0])/(tper*tper)
  let b = b + 2*sl/w
  let amp[k] = sqrt(a*a + b*b)
  let k = k + 1
end

* final value over the last 20 cycles
let afin = 0
let arin = 0
let k = ncyc - 20
while k < ncyc
  let i0 = 40*k
  let i1 = i0 + 40
  let a = 2/tper*(rc[i1] - rc[i0])
  let b = 2/tper*(rs[i1] - rs[i0])
  let sl = (rm[i1 + 40] - 2*rm[i1] + rm[i0])/(tper*tper)
  let b = b + 2*sl/w
  let arin = arin + sqrt(a*a + b*b)/20
  let afin = afin + amp[k]/20
  let k = k + 1
end

* last cycle out of the 1 dB band
let klast = -1
let k = ncyc - 1
while k ge n0
  if abs(20*log10(amp[k]/afin)) gt 1
    let klast = k
    break
  end
  let k = k - 1
end

* wake-up time
let gfin = 20*log10(afin/arin)
if klast lt n0
  echo "ERROR: no cycle after t0 lies outside 1 dB of the final amplitude: the start was not measured, no wake-up time"
else
  if gfin lt 0
    echo "ERROR: the final gain is $&gfin dB: the amplifier did not wake, no wake-up time"
  else
    let twake = 1e9*(klast + 1 - n0)*tper
    let afmv = 1e3*afin
    echo "t_wake_ns = $&twake"
    echo "amp_final_mv = $&afmv"
    echo "gain_final_db = $&gfin"
  end
end
.endc
