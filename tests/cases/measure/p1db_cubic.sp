p1db search on a cubic

* --- Parameters
* v(out) = gain·(x - c3·x³) on the port voltage x: P1dB = 10·log10(1000·0.145/(100·c3)) dBm
.param gain = 5
.param c3 = 14.4999
.csparam ac_offset_db = 0

* --- Force
* matched port: v(rfin) is half the source's open-circuit voltage
VS s 0 dc 0 ac 1 sin(0 0 915e6)
RS s rfin 50
RL rfin 0 50
BP outp 0 V = 0.6 + 0.5*{gain}*(v(rfin) - {c3}*v(rfin)*v(rfin)*v(rfin))
BN outn 0 V = 0.6 - 0.5*{gain}*(v(rfin) - {c3}*v(rfin)*v(rfin)*v(rfin))
RP outp 0 1k
RN outn 0 1k

* --- Control
.control
set f0 = 915e6
set nset = 20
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
ac lin 1 915e6 915e6
let gac = db(mag(v(outp) - v(outn))/mag(v(rfin))) + ac_offset_db
set gac = "$&gac"
destroy all
.endc

.include benches/p1db_search.inc
.end
