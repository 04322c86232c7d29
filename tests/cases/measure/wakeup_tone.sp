wakeup measure on a synthetic tone

* --- Parameters
* envelope: a_start until the step, a_mid until the second step, 1 after; times after t0
.param f0 = 915e6
.param t0 = {200/f0}
.param t_step = {137/f0}
.param t_mid = {137/f0}
.param a_start = 0.1
.param a_mid = 1
.param a_final = 50m
.param a_in = 10m
.param drift = 0
.param tau_drift = 100n

* --- Force
* 915 MHz tone whose envelope steps at known times
* OUTP drifts by an exponential from t0; the drift must not count
BP outp 0 V = 0.6 + drift*(time < t0 ? 0 : 1 - exp(-(time - t0)/tau_drift)) + 0.5*a_final*(time < t0 + t_step ? a_start : (time < t0 + t_mid ? a_mid : 1))*sin(2*pi*f0*time)
BN outn 0 V = 0.6 - 0.5*a_final*(time < t0 + t_step ? a_start : (time < t0 + t_mid ? a_mid : 1))*sin(2*pi*f0*time)
BI rfin 0 V = 0.8 + a_in*sin(2*pi*f0*time)
RP outp 0 1k
RN outn 0 1k
RI rfin 0 1k

* --- Control
.control
let tper = 1/915e6
let w = 2*pi*915e6
let n0 = 200
let nfin = 2745
let tstp = tper/40
let tmx = tper/20
let tsto = (n0 + nfin + 3)*tper
set tstp = "$&tstp"
set tmx = "$&tmx"
set tsto = "$&tsto"
* steps as the bench takes them
tran $tstp $tsto 0 $tmx
linearize
.endc

.include benches/wakeup_measure.inc
.end
