# model bench

package require Tcl 8.6

namespace eval ::bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable dir {}
    variable vdd {}
    variable corner {}
    variable osdi {}
    variable c_nom {}
    variable ports {}
    variable jobs {}
    variable running {}
    variable results {}
    variable done 0
    variable began [clock milliseconds]
    variable figures {}

    # Any of these in a transcript voids the run; an operating point that only the transient op
    # finds is one (gmin and source stepping both failed).
    variable fatal_re {(?i)\merror\M|abort|fatal|not available|no such|unknown|cannot|can't|could not|singular|not found|not parsed|transient op started}

    variable freq 915e6
    # ac lin: 183 MHz steps around 915 MHz, the band the one-pole fit follows
    variable sweep {6 366e6 1281e6}

    # stand-in for the output stage's input on each drain: the followers' and the sink's gates
    # and their wiring, seen through C_F and C_X; about 0.24 pF at tt. The composition swaps it
    # for the stage's own input admittance, so its value only has to be near.
    variable c_stand 0.2e-12

    # each input of the output stage driven from about its drain's resistance: R_CG, R_CS
    variable r_drive_p 400
    variable r_drive_n 100

    # compression steps: available power, settling and measured cycles; the high steps settle
    # longer, as their mean levels drift (RFIN, the CS gate) over tens of ns
    variable powers {-30 -20 -15 -12 -10 -8 -6}
    variable settle {10 10 10 20 32 44 44}
    variable measured 8
    # samples a cycle in the transients
    variable spc 16

    # wake-up: tone, EN edge after some cycles, windows after it
    variable tone_dbm -40
    variable edge_cycles 10
    # the fast-start ends 140 to 185 ns after EN; the final value is read after it
    # At ss_hot the CS gate's release from the fast-start leaves a tail that R_B·C_C (300 ns)
    # takes off: at 230 ns the drains' tone was still 0.77 dB short of its AC value.
    variable bias_window 400e-9
    variable macro_window 300e-9
    variable model_window 3e-6

    # two tones 10 MHz apart: both, and the IM3 products at 900 and 930 MHz, fill one 100 ns
    # window with whole cycles; read after 150 ns, 15 time constants of the DC block, since the
    # start's transient leaks into every bin. Powers a tone, from the strongest down.
    variable tone_low 910e6
    variable tone_high 920e6
    variable ip3_window 100e-9
    variable ip3_settle 150e-9
    variable ip3_powers {-25 -35 -45 -55}
}
source [file join $::bench::root model fit.tcl]
source [file join $::bench::root model carve.tcl]
source [file join $::bench::root trim trim.tcl]
source [file join $::bench::root tools bench_env.tcl]

proc ::bench::fail {msg} {
    return -code error -errorcode {OSABALNA MODEL BENCH} $msg
}

proc ::bench::say {msg} {
    variable began
    puts [format "model bench: %5.1f s: %s" [expr {([clock milliseconds] - $began)/1000.0}] $msg]
    flush stdout
}

proc ::bench::write {name text} {
    variable dir
    set f [open [file join $dir $name] w]
    puts -nonewline $f $text
    close $f
}

proc ::bench::figure {name value} {
    variable figures
    dict set figures $name $value
}

# --- deck parts --------------------------------------------------------------------------------

proc ::bench::includes {netlist {cut 0}} {
    variable root
    variable dir
    set lines [list ".include \"$::env(SIGNOFF_HEADER)\""]
    if {$netlist} {
        lappend lines ".include \"$::env(SIGNOFF_NETLIST)\""
    }
    if {$cut} {
        lappend lines ".include \"[file join $dir core_cut.spice]\""
    }
    lappend lines ".include \"[file join $root benches fixture.spice]\""
    join $lines \n
}

proc ::bench::supplies {en} {
    return "* supplies, reference, enable, trim at c_nom
VDD vdd 0 {vdd}
VREFS vref 0 {vdd}
IREF vref iref 50u
$en
VT0 trim0 0 {trim0_v}
VT1 trim1 0 {trim1_v}
VT2 trim2 0 {trim2_v}
VT3 trim3 0 {trim3_v}"
}

# an instance whose every port takes the net of its own name
proc ::bench::instance {name cell} {
    variable ports
    set nets [lmap p [dict get $ports $cell] {expr {$p eq "vss" ? "0" : $p}}]
    return "$name [join $nets] $cell"
}

proc ::bench::blocks_dut {} {
    return "* the blocks' own bias and power-down; the core with its output stage cut off the drains
[instance Xbias lna_bias]
[instance Xpd lna_pd]
[instance Xcore osabalna_core_cut]"
}

proc ::bench::rf_source {wave} {
    return "* source: 50 ohm at 290 K (ngspice takes its temp as an offset from TNOM), DC block, pad
VS s 0 dc 0 ac 1 $wave
RS s a 50 temp=-10.15
CDC a rfin 100p
CPAD rfin 0 0.5p"
}

proc ::bench::loads {} {
    return "* mixer loads
XLP outp mixer_load
XLN outn mixer_load"
}

proc ::bench::macro_dut {} {
    return "Xdut vdd 0 rfin outp outn iref en trim0 trim1 trim2 trim3 osabalna"
}

proc ::bench::model_head {title} {
    variable osdi
    variable dir
    return "$title
.control
pre_osdi $osdi
.endc
[includes 0]
.include \"[file join $dir osabalna_fit.spice]\""
}

proc ::bench::model_dut {} {
    return "Ndut vdd 0 rfin outp outn iref en trim0 trim1 trim2 trim3 osabalna_fit"
}

proc ::bench::control {body name} {
    return ".control
set wr_singlescale
set wr_vecnames
$body
echo \"model bench: $name done\"
.endc
.end
"
}

# tone of P dBm available: open-circuit peak
proc ::bench::peak {dbm} {
    expr {sqrt(8*50*1e-3*pow(10, $dbm/10.0))}
}

# --- transistor decks --------------------------------------------------------------------------

proc ::bench::deck_blocks {} {
    variable sweep
    variable c_stand
    variable r_drive_p
    variable r_drive_n
    set ac "ac lin $sweep"
    write blocks.sp "osabalna model bench: blocks
[includes 1 1]

[supplies {VEN en 0 {vdd}}]

[blocks_dut]

* RFIN driven through a DC block too large to matter
VRF srf 0 dc 0 ac 1
CRF srf rfin 1u

* stand-ins for the output stage's inputs
CSTP outcg 0 $c_stand
CSTN outcs 0 $c_stand

* test currents into the drains and the outputs
ITP 0 outcg dc 0 ac 0
ITN 0 outcs dc 0 ac 0
ITOP 0 outp dc 0 ac 0
ITON 0 outn dc 0 ac 0

* the output stage's inputs driven from resistors
VFP sfp 0 dc 0 ac 0
RFP sfp fin_p $r_drive_p
VFN sfn 0 dc 0 ac 0
RFN sfn fin_n $r_drive_n

* mixer loads behind current probes
VLP outp lp 0
XLP lp mixer_load
VLN outn ln 0
XLN ln mixer_load

[control "
* output levels, reference pin
op
let vout_p_dc = v(outp)
let vout_n_dc = v(outn)
let v_iref = v(iref)
let v_rfin_dc = v(rfin)
print vout_p_dc vout_n_dc v_iref v_rfin_dc

* RFIN driven: drains, CS gate, input port
$ac
let hcg = v(outcg)/v(rfin)
let hcs = v(outcs)/v(rfin)
let kdiv = v(gcs)/v(rfin)
let yin = -i(vrf)/v(rfin)
wrdata blocks_rf.txt hcg hcs kdiv yin

* drains' impedances, RFIN at AC ground: a test current into the CG drain
alter @vrf\[acmag\] = 0
alter @itp\[acmag\] = 1
$ac
let zdp = v(outcg)
let zdpx = v(outcs)
wrdata blocks_zdp.txt zdp zdpx

* the same into the CS drain
alter @itp\[acmag\] = 0
alter @itn\[acmag\] = 1
$ac
let zdn = v(outcs)
let zdnx = v(outcg)
wrdata blocks_zdn.txt zdn zdnx

* output stage from its CG input alone: each output mixes both inputs
alter @itn\[acmag\] = 0
alter @vfp\[acmag\] = 1
$ac
[stage_vectors]
wrdata blocks_sfp.txt vfinp vfinn ifinp ifinn voutp voutn ylp yln

* output stage from its CS input alone
alter @vfp\[acmag\] = 0
alter @vfn\[acmag\] = 1
$ac
[stage_vectors]
wrdata blocks_sfn.txt vfinp vfinn ifinp ifinn voutp voutn ylp yln

* output impedances, antiphase test currents
alter @vfn\[acmag\] = 0
alter @itop\[acmag\] = 1
alter @iton\[acmag\] = 1
alter @iton\[acphase\] = 180
$ac
let zop = v(outp)
let zon = -v(outn)
wrdata blocks_zo.txt zop zon" blocks]"
}

# the output stage's inputs, their currents, its outputs and the loads' admittances
proc ::bench::stage_vectors {} {
    variable r_drive_p
    variable r_drive_n
    return "let vfinp = v(fin_p)
let vfinn = v(fin_n)
let ifinp = (v(sfp) - v(fin_p))/$r_drive_p
let ifinn = (v(sfn) - v(fin_n))/$r_drive_n
let voutp = v(outp)
let voutn = v(outn)
let ylp = i(vlp)/v(outp)
let yln = i(vln)/v(outn)"
}

# Gm against code: CS drain over CS gate at 915 MHz, and the CS drain's impedance at c_nom
proc ::bench::deck_codes {} {
    variable freq
    variable c_stand
    variable vdd
    set body "
* CS drain's impedance at c_nom, RFIN at AC ground
alter @vrf\[acmag\] = 0
alter @itn\[acmag\] = 1
ac lin 1 $freq $freq
let zdn_re = real(v(outcs))
let zdn_im = imag(v(outcs))
print zdn_re zdn_im
alter @itn\[acmag\] = 0
alter @vrf\[acmag\] = 1"
    for {set c 0} {$c < 16} {incr c} {
        append body "\n\n* code $c"
        for {set b 0} {$b < 4} {incr b} {
            append body "\nalter vt$b dc = [expr {(($c >> $b) & 1) ? $vdd : 0}]"
        }
        append body "
ac lin 1 $freq $freq
let g = v(outcs)/v(gcs)
let code${c}_re = real(g)
let code${c}_im = imag(g)
print code${c}_re code${c}_im"
    }
    write codes.sp "osabalna model bench: codes
[includes 1 1]

[supplies {VEN en 0 {vdd}}]

[blocks_dut]

* RFIN driven through a DC block too large to matter
VRF srf 0 dc 0 ac 1
CRF srf rfin 1u

* stand-ins for the output stage's inputs; its inputs grounded through resistors
CSTP outcg 0 $c_stand
CSTN outcs 0 $c_stand
RFP fin_p 0 1k
RFN fin_n 0 1k
ITN 0 outcs dc 0 ac 0

[loads]

[control $body codes]"
}

# drains' differential tone while the bias wakes
proc ::bench::deck_wake_bias {} {
    variable freq
    variable c_stand
    variable spc
    variable tone_dbm
    variable edge_cycles
    variable bias_window
    variable vdd
    set per [expr {1.0/$freq}]
    set t0 [expr {$edge_cycles*$per}]
    set cycles [expr {$edge_cycles + int(ceil($bias_window/$per)) + 1}]
    set step [format %.10g [expr {$per/$spc}]]
    set stop [format %.10g [expr {$cycles*$per}]]
    set t0 [format %.10g $t0]
    write wake_bias.sp "osabalna model bench: wake_bias
[includes 1 1]

[supplies "VEN en 0 dc 0 pwl(0 0 $t0 0 [format %.10g [expr {$t0 + 1e-9}]] {vdd})"]

[blocks_dut]

[rf_source "sin(0 [peak $tone_dbm] $freq)"]

* stand-ins for the output stage's inputs; its inputs grounded through resistors
CSTP outcg 0 $c_stand
CSTN outcs 0 $c_stand
RFP fin_p 0 1k
RFN fin_n 0 1k

[loads]

[control "
* from power-down; EN rises after $edge_cycles cycles
save v(outcg) v(outcs)
tran $step $stop 0 $step
let pd_outcg = v(outcg)\[0\]
let pd_outcs = v(outcs)\[0\]
print pd_outcg pd_outcs
linearize v(outcg) v(outcs)
let d = v(outcg) - v(outcs)
wrdata wake_bias.txt d

* final amplitude from AC, EN high
alter ven dc = $vdd
ac lin 1 $freq $freq
let amp_ac = mag(v(outcg) - v(outcs))*[peak $tone_dbm]
print amp_ac" wake_bias]"
}

# gain, noise and, at tt, S11: the same measure for the macro and the model
proc ::bench::comparison {name tt} {
    variable freq
    set s11 ""
    if {$tt} {
        set s11 "

* S11 from 400 MHz to 1 GHz
ac lin 121 400e6 1e9
let s11db = db(2*v(a) - 1)
wrdata ${name}_s11.txt s11db"
    }
    return "
* gain at 915 MHz
ac lin 1 $freq $freq
let gain_db = db(mag(v(outp) - v(outn))/mag(v(rfin)))
print gain_db

* noise factor at 915 MHz, and the source's temperature from its own share
noise v(outp,outn) VS lin 1 $freq $freq 1
setplot noise1
let ns = sqrt(4*1.380649e-23*290*50)
let noise_factor = (inoise_spectrum/ns)^2
let t_source_k = 290*(onoise_rs/onoise_spectrum)^2*noise_factor
print noise_factor t_source_k$s11"
}

# the whole macro: gain, noise, S11
proc ::bench::deck_macro {tt} {
    variable root
    variable freq
    write macro.sp "osabalna model bench: macro
[includes 1]
.include \"[file join $root spice osabalna.spice]\"

[supplies {VEN en 0 {vdd}}]

[rf_source ""]

* dut
[macro_dut]
[loads]

[control [comparison macro $tt] macro]"
}

# a tone whose amplitude steps through the powers: {pwl windows stop}
proc ::bench::steps {} {
    variable freq
    variable powers
    variable settle
    variable measured
    set per [expr {1.0/$freq}]
    set pts [list 0 0]
    set windows {}
    set k 0
    foreach p $powers s $settle {
        # one cycle to ramp to the new amplitude
        set a [peak $p]
        lappend pts [expr {($k + 1)*$per}] $a
        incr k [expr {1 + $s}]
        lappend windows $k
        incr k $measured
        lappend pts [expr {$k*$per}] $a
    }
    set pwl [join [lmap v $pts {format %.6e $v}]]
    list $pwl $windows [expr {$k*$per}]
}

proc ::bench::deck_steps {name dut} {
    variable freq
    variable spc
    variable root
    lassign [steps] pwl windows stop
    set step [format %.10g [expr {1.0/$freq/$spc}]]
    set stop [format %.10g $stop]
    if {$dut eq "macro"} {
        set head "osabalna model bench: $name\n[includes 1]\n.include \"[file join $root spice osabalna.spice]\""
        set inst [macro_dut]
    } else {
        set head [model_head "osabalna model bench: $name"]
        set inst [model_dut]
    }
    write $name.sp "$head

[supplies {VEN en 0 {vdd}}]

* tone stepping through the powers, open-circuit peak
VA amp 0 pwl($pwl)
BS s 0 V = v(amp)*sin(2*pi*$freq*time)
* source: 50 ohm at 290 K (ngspice takes its temp as an offset from TNOM), DC block, pad
RS s a 50 temp=-10.15
CDC a rfin 100p
CPAD rfin 0 0.5p

* dut
$inst
[loads]

[control "
save v(outp) v(outn) v(rfin)
tran $step $stop 0 $step
linearize v(outp) v(outn) v(rfin)
let d = v(outp) - v(outn)
let r = v(rfin)
wrdata $name.txt d r" $name]"
    return $windows
}

# the whole macro waking, the tone throughout
proc ::bench::deck_wake {name dut window} {
    variable freq
    variable spc
    variable tone_dbm
    variable edge_cycles
    variable root
    set per [expr {1.0/$freq}]
    set t0 [expr {$edge_cycles*$per}]
    set cycles [expr {$edge_cycles + int(ceil($window/$per)) + 1}]
    set step [format %.10g [expr {$per/$spc}]]
    set t0 [format %.10g $t0]
    if {$dut eq "macro"} {
        set head "osabalna model bench: $name\n[includes 1]\n.include \"[file join $root spice osabalna.spice]\""
        set inst [macro_dut]
    } else {
        set head [model_head "osabalna model bench: $name"]
        set inst [model_dut]
    }
    write $name.sp "$head

[supplies "VEN en 0 dc 0 pwl(0 0 $t0 0 [format %.10g [expr {$t0 + 1e-9}]] {vdd})"]

[rf_source "sin(0 [format %.10g [peak $tone_dbm]] $freq)"]

* dut
$inst
[loads]

[control "
* from power-down; EN rises after $edge_cycles cycles
save v(outp) v(outn)
tran $step [format %.10g [expr {$cycles*$per}]] 0 $step
let pd_outp = v(outp)\[0\]
print pd_outp
linearize v(outp) v(outn)
let d = v(outp) - v(outn)
wrdata $name.txt d" $name]"
    return $cycles
}

# --- model decks -------------------------------------------------------------------------------

proc ::bench::deck_model_ac {tt} {
    variable freq
    write model_ac.sp "[model_head {osabalna model bench: model_ac}]

[supplies {VEN en 0 {vdd}}]

[rf_source ""]

* dut
[model_dut]
[loads]

[control "
* output levels
op
let vout_p_dc = v(outp)
let vout_n_dc = v(outn)
print vout_p_dc vout_n_dc
[comparison model $tt]" model_ac]"
}

# two tones, one transient a power
proc ::bench::deck_model_ip3 {} {
    variable tone_low
    variable tone_high
    variable ip3_window
    variable ip3_settle
    variable ip3_powers
    set step [format %.10g [expr {$ip3_window/3200}]]
    set stop [format %.10g [expr {$ip3_settle + $ip3_window}]]
    set body ""
    set k 0
    foreach p $ip3_powers {
        incr k
        set a [format %.10g [peak $p]]
        append body "
* $p dBm a tone
alter @vs\[sin\] = \[ 0 $a $tone_low \]
alter @vs2\[sin\] = \[ 0 $a $tone_high \]
tran $step $stop 0 $step
linearize v(outp) v(outn)
let d = v(outp) - v(outn)
wrdata model_ip3_$k.txt d
destroy all
"
    }
    write model_ip3.sp "[model_head {osabalna model bench: model_ip3}]

[supplies {VEN en 0 {vdd}}]

* two tones in series, amplitudes set from the control block
VS s2 0 dc 0 sin(0 0 $tone_low)
VS2 s s2 dc 0 sin(0 0 $tone_high)
* source: 50 ohm at 290 K (ngspice takes its temp as an offset from TNOM), DC block, pad
RS s a 50 temp=-10.15
CDC a rfin 100p
CPAD rfin 0 0.5p

* dut
[model_dut]
[loads]

[control "save v(outp) v(outn)\n$body" model_ip3]"
}

# --- running ngspice -------------------------------------------------------------------------

# run the decks, two at a time, longest first
proc ::bench::run {names} {
    variable jobs
    variable running
    variable done
    set jobs $names
    set running {}
    set done 0
    while {[llength $running] < 2 && [llength $jobs]} {
        Start
    }
    if {[llength $running]} {
        vwait ::bench::done
    }
    foreach name $names {
        check_run $name
    }
}

proc ::bench::Start {} {
    variable jobs
    variable running
    variable dir
    set name [lindex $jobs 0]
    set jobs [lrange $jobs 1 end]
    set log [open [file join $dir $name.log] w]
    set ch [open |[list ngspice -b [file join $dir $name.sp] 2>@1] r]
    fconfigure $ch -blocking 0
    fileevent $ch readable [list ::bench::Output $name $ch $log [clock milliseconds]]
    lappend running $name
    say "$name started"
}

# the transcript into NAME.log; at its end, the next deck
proc ::bench::Output {name ch log began} {
    variable jobs
    variable running
    variable results
    variable done
    puts -nonewline $log [read $ch]
    if {![eof $ch]} {
        return
    }
    close $log
    fconfigure $ch -blocking 1
    set status ok
    if {[catch {close $ch} msg]} {
        set status "ngspice exited with an error ($msg)"
    }
    set seconds [expr {([clock milliseconds] - $began)/1000.0}]
    dict set results $name [list $status $seconds]
    set running [lsearch -all -inline -not -exact $running $name]
    say [format "%s finished in %.1f s" $name $seconds]
    if {[llength $jobs]} {
        Start
    } elseif {![llength $running]} {
        set done 1
    }
}

# a run is good when ngspice exited cleanly, reported no error and reached its end
proc ::bench::check_run {name} {
    variable results
    variable fatal_re
    variable dir
    lassign [dict get $results $name] status seconds
    figure run_${name}_s [format %.1f $seconds]
    if {$status ne "ok"} {
        fail "$name run: $status; see $name.log"
    }
    set text [::osabalna::model::read_file [file join $dir $name.log] "$name run"]
    set bad {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp $fatal_re $line] && ![regexp {(?i)stepping failed} $line] && $line ni $bad} {
            lappend bad $line
        }
    }
    if {[llength $bad]} {
        fail "$name run reported: [join $bad {; }]"
    }
    if {[string first "model bench: $name done" $text] < 0} {
        fail "$name run stopped before its end; see $name.log"
    }
}

proc ::bench::log_values {name names} {
    variable dir
    set text [::osabalna::model::read_file [file join $dir $name.log] "$name run"]
    ::osabalna::model::values $text $names "$name run"
}

proc ::bench::table {file} {
    variable dir
    ::osabalna::model::table [file join $dir $file] $file
}

# --- fits ------------------------------------------------------------------------------------

# R_in, C_in, each output's two paths at c_nom, output levels and impedances
proc ::bench::fit_blocks {} {
    namespace upvar ::osabalna::model pi pi
    variable freq
    variable c_stand
    set v [log_values blocks {vout_p_dc vout_n_dc v_iref v_rfin_dc}]
    set rf [table blocks_rf.txt]
    set zdp [table blocks_zdp.txt]
    set zdn [table blocks_zdn.txt]
    set sfp [table blocks_sfp.txt]
    set sfn [table blocks_sfn.txt]
    set zo [table blocks_zo.txt]
    set freqs [::osabalna::model::column $rf frequency]
    foreach t [list $zdp $zdn $sfp $sfn $zo] {
        if {[::osabalna::model::column $t frequency] ne $freqs} {
            fail "[dict get $t what] is not on the frequencies of blocks_rf.txt"
        }
    }
    set i [lsearch -exact -real [lmap f $freqs {expr {round($f/1e3)}}] [expr {round($freq/1e3)}]]
    if {$i < 0} {
        fail "the blocks' sweep holds no point at $freq Hz"
    }
    set w [expr {2*$pi*$freq}]

    # input port
    set yin [lindex [::osabalna::model::column $rf yin] $i]
    lassign $yin g b
    if {$g <= 0 || $b <= 0} {
        fail "the input port is not a resistor and a capacitor at 915 MHz (Y = $g + j$b S)"
    }
    set p [dict create r_in [expr {1.0/$g}] c_in [expr {$b/$w}]]
    set k [::osabalna::model::cabs [lindex [::osabalna::model::column $rf kdiv] $i]]

    # columns: the drains, then the output stage from each input alone
    foreach {name tbl} [list hcg $rf hcs $rf zdp $zdp zdpx $zdp zdn $zdn zdnx $zdn] {
        set col($name) [::osabalna::model::column $tbl $name]
    }
    foreach run {p n} tbl [list $sfp $sfn] {
        foreach name {vfinp vfinn ifinp ifinn voutp voutn ylp yln} {
            set col($name,$run) [::osabalna::model::column $tbl $name]
        }
    }

    # each output's part from each drain, composed from the blocks at every frequency
    set parts {}
    for {set j 0} {$j < [llength $freqs]} {incr j} {
        set x [dict create]
        foreach name [array names col] {
            dict set x $name [lindex $col($name) $j]
        }
        # column k: a test current into drain k
        set zd [list [list [dict get $x zdp] [dict get $x zdnx]] [list [dict get $x zdpx] [dict get $x zdn]]]
        set vin {}
        set iin {}
        set vout {}
        foreach side {p n} {
            lappend vin [list [dict get $x vfin$side,p] [dict get $x vfin$side,n]]
            lappend iin [list [dict get $x ifin$side,p] [dict get $x ifin$side,n]]
            lappend vout [list [dict get $x vout$side,p] [dict get $x vout$side,n]]
        }
        if {[catch {::osabalna::model::from_runs $vin $iin $vout} stage]} {
            fail "the output stage's two runs do not tell its inputs apart at [format %.4g [expr {[lindex $freqs $j]/1e6}]] MHz ($stage)"
        }
        lassign $stage y_stage a_stage
        if {$j == $i} {
            set y915 $y_stage
        }
        lappend parts [::osabalna::model::compose_pair [lindex $freqs $j] \
            [list [dict get $x hcg] [dict get $x hcs]] $zd $y_stage $a_stage $c_stand]
    }

    # each output: one pole on the sum of its parts, split along the sum's phase at 915 MHz
    foreach side {p n} row {0 1} sign {1 -1} other {cs cg} {
        set mags {}
        foreach pf $parts {
            lappend mags [::osabalna::model::cabs [::osabalna::model::cadd {*}[lindex $pf $row]]]
        }
        set at915 [lindex $parts $i $row]
        set sum [::osabalna::model::cadd {*}$at915]
        # OUTP in phase, OUTN inverted
        if {$sign*[lindex $sum 0] <= 0} {
            fail "OUT[string toupper $side] has the wrong sign at 915 MHz: $sum"
        }
        lassign [::osabalna::model::shares $at915] share_cg share_cs
        foreach src {cg cs} share [list $share_cg $share_cs] {
            if {$share <= 0} {
                fail "OUT[string toupper $side]'s part from the [string toupper $src] drain works against its sum at 915 MHz (share [format %.3g $share])"
            }
        }
        set pole [::osabalna::model::fit_one_pole $freqs $mags]
        set r_out [lindex [::osabalna::model::column $zo zo$side] 0 0]
        if {$r_out <= 0} {
            fail "the output stage's output resistance on out$side is $r_out ohm"
        }
        set c_load [expr {[lindex $col(yl$side,$side) $i 1]/$w}]
        set c_out [expr {1.0/(2*$pi*[dict get $pole fp]*$r_out) - $c_load}]
        if {$c_out <= 0} {
            fail "out$side: the pole at [format %.3g [dict get $pole fp]] Hz is faster than its output resistance of $r_out ohm into the load alone"
        }
        set gm [expr {[dict get $pole a0]/$r_out}]
        dict set p gm_${side}_cg [expr {$gm*$share_cg}]
        dict set p gm_${side}_cs [expr {$gm*$share_cs}]
        dict set p r_out$side $r_out
        dict set p c_out$side $c_out
        dict set p v_out$side [dict get $v vout_${side}_dc]
        set c_stage [expr {[lindex $y915 $row $row 1]/$w}]
        figure gain_path_${side}_915_db [format %.4f [::osabalna::model::db [lindex $mags $i]]]
        figure share_${side}_${other}_drain [format %.4f [expr {$other eq "cs" ? $share_cs : $share_cg}]]
        figure pole_${side}_ghz [format %.4f [expr {[dict get $pole fp]/1e9}]]
        figure pole_${side}_fit_rms_db [format %.2g [dict get $pole rms_db]]
        figure c_stage_${side}_ff [format %.2f [expr {$c_stage*1e15}]]
        figure c_load_${side}_ff [format %.2f [expr {$c_load*1e15}]]
    }
    dict set p r_iref [expr {[dict get $v v_iref]/50e-6}]
    figure k_div [format %.4f $k]
    figure rfin_dc_v [format %.4f [dict get $v v_rfin_dc]]
    return $p
}

# gm, R_unit, n0 from the CS stage against code
proc ::bench::fit_codes {} {
    set names {zdn_re zdn_im}
    for {set c 0} {$c < 16} {incr c} {
        lappend names code${c}_re code${c}_im
    }
    set v [log_values codes $names]
    set zdn [::osabalna::model::cabs [list [dict get $v zdn_re] [dict get $v zdn_im]]]
    set codes {}
    set gms {}
    for {set c 0} {$c < 16} {incr c} {
        lappend codes $c
        lappend gms [expr {[::osabalna::model::cabs [list [dict get $v code${c}_re] [dict get $v code${c}_im]]]/$zdn}]
    }
    set t [::osabalna::model::fit_trim $codes $gms]
    if {[dict get $t rms_pct] > 1.0} {
        fail "trim fit: Gm against code departs [format %.3g [dict get $t rms_pct]] % (rms) from 1/Gm = 1/gm + R_unit/(n0 + code)"
    }
    figure trim_fit_rms_pct [format %.3g [dict get $t rms_pct]]
    figure gm_cs_code0_ms [format %.4f [expr {1e3*[lindex $gms 0]}]]
    figure gm_cs_code15_ms [format %.4f [expr {1e3*[lindex $gms end]}]]
    dict create gm_cs [dict get $t gm] r_unit [dict get $t r_unit] n0 [dict get $t n0]
}

# wake-up of the drains' differential tone; tau from t_wake = 2.2·tau
proc ::bench::fit_wake_bias {} {
    variable freq
    variable edge_cycles
    variable vdd
    set v [log_values wake_bias {pd_outcg pd_outcs amp_ac}]
    foreach n {pd_outcg pd_outcs} {
        if {[dict get $v $n] < $vdd - 0.05} {
            fail "wake_bias run: the drains do not start from power-down ($n = [dict get $v $n] V)"
        }
    }
    lassign [wake_amplitudes wake_bias.txt] amps final
    set ac [dict get $v amp_ac]
    if {abs(20*log10($final/$ac)) > 0.5} {
        fail "wake_bias run: the drains' tone ends [format %.3g [expr {20*log10($final/$ac)}]] dB from its AC value; the window is too short"
    }
    set t [::osabalna::model::wake_time $amps $final [expr {1.0/$freq}]]
    figure t_wake_blocks_ns [format %.2f [expr {$t*1e9}]]
    dict create tau_wake [::osabalna::model::tau_of_wake $t]
}

# cycle amplitudes from the EN edge, and the final value over the last 20 cycles
proc ::bench::wake_amplitudes {file} {
    variable freq
    variable edge_cycles
    set t [table $file]
    set times [::osabalna::model::column $t time]
    set d [::osabalna::model::column $t d]
    set per [expr {1.0/$freq}]
    set cycles [expr {int(([lindex $times end] - [lindex $times 0])/$per + 1e-6)}]
    set amps [::osabalna::model::cycle_amplitudes $times $d $freq $edge_cycles [expr {$cycles - 1}]]
    if {[llength $amps] < 40} {
        fail "$file: [llength $amps] cycles after the edge, too few"
    }
    set final 0.0
    foreach a [lrange $amps end-19 end] {
        set final [expr {$final + $a/20.0}]
    }
    list $amps $final
}

# gain against available power from a stepped transient: {pins comp_db amps_rfin gain_ss_rfin}
proc ::bench::steps_gain {file windows} {
    variable freq
    variable powers
    variable measured
    set t [table $file]
    set times [::osabalna::model::column $t time]
    set d [::osabalna::model::column $t d]
    set r [::osabalna::model::column $t r]
    set per [expr {1.0/$freq}]
    set gains {}
    set first {}
    foreach p $powers k $windows {
        set vd [::osabalna::model::tone $times $d $freq [expr {$k*$per}] $measured]
        set vr [::osabalna::model::tone $times $r $freq [expr {$k*$per}] $measured]
        set g [::osabalna::model::db [expr {$vd/([peak $p]/2)}]]
        if {$first eq ""} {
            set first $g
            set g_rfin [::osabalna::model::db [expr {$vd/$vr}]]
        }
        lappend gains [expr {$g - $first}]
    }
    list $powers $gains $g_rfin
}

# V_sat and a3 from the macro's gain against available power
proc ::bench::fit_compression {windows p gain_macro} {
    variable freq
    variable powers
    lassign [steps_gain compression.txt $windows] pins comp g_rfin
    if {abs($g_rfin - $gain_macro) > 0.2} {
        fail "compression run: its small-signal gain over RFIN is [format %.3f $g_rfin] dB, the AC gain [format %.3f $gain_macro] dB: the transient is not at the operating point"
    }
    # the model's RFIN amplitude at each available power
    set h [::osabalna::model::cabs [::osabalna::model::input_transfer [dict get $p r_in] [dict get $p c_in] $freq]]
    set amps [lmap pw $pins {expr {$h*[peak $pw]}}]
    set c [::osabalna::model::fit_compression $amps $comp]
    if {[dict get $c rms_db] > 0.2} {
        fail "compression fit: the soft limit departs [format %.3g [dict get $c rms_db]] dB (rms) from the transistors' gain against power"
    }
    set k 0
    foreach pw $pins g $comp {
        incr k
        figure comp${k}_pin_dbm $pw
        figure comp${k}_transistor_db [format %.4f $g]
    }
    figure compression_fit_rms_db [format %.3g [dict get $c rms_db]]
    figure p1db_transistor_stepped_dbm [format %.3f [::osabalna::model::p1db $pins $comp]]
    dict create v_sat [dict get $c v_sat] a3 [dict get $c a3]
}

# the noise voltage that gives the macro's noise factor
proc ::bench::fit_noise {p} {
    variable freq
    set v [log_values macro {gain_db noise_factor t_source_k}]
    if {abs([dict get $v t_source_k] - 290) > 0.05} {
        fail "macro run: the source resistor sits at [dict get $v t_source_k] K, not 290 K"
    }
    set f [dict get $v noise_factor]
    set h [::osabalna::model::input_transfer [dict get $p r_in] [dict get $p c_in] $freq]
    figure nf_transistor_db [format %.4f [expr {10*log10($f)}]]
    list [dict create e_in [::osabalna::model::noise_voltage $f $h]] [dict get $v gain_db]
}

# the model's parameter file
proc ::bench::write_params {p} {
    set order {r_in c_in gm_p_cg gm_p_cs r_outp c_outp v_outp gm_n_cs gm_n_cg r_outn c_outn v_outn
        gm_cs r_unit n0 c_nom v_sat a3 e_in tau_wake r_iref}
    set lines [list "* osabalna model, fitted at corner $::env(SIGNOFF_CORNER)" ".model osabalna_fit osabalna"]
    foreach n $order {
        if {![dict exists $p $n]} {
            fail "no fitted value for $n"
        }
        lappend lines [format "+ %s=%.10g" $n [dict get $p $n]]
    }
    write osabalna_fit.spice [join $lines \n]\n
}

# --- the bench -------------------------------------------------------------------------------

proc ::bench::main {} {
    variable root
    variable dir
    variable vdd
    variable corner
    variable osdi
    variable c_nom
    variable ports
    variable figures
    variable freq
    variable edge_cycles
    variable macro_window
    variable model_window
    variable tone_low
    variable tone_high
    variable ip3_window
    variable ip3_settle
    variable ip3_powers

    foreach v {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($v)] || $::env($v) eq ""} {
            fail "environment variable $v is not set"
        }
    }
    set dir [file normalize $::env(SIGNOFF_DIR)]
    if {![file isdirectory $dir]} {
        fail "SIGNOFF_DIR \"$::env(SIGNOFF_DIR)\" is not a folder"
    }
    set corner $::env(SIGNOFF_CORNER)
    env_file SIGNOFF_HEADER
    set netlist [env_file SIGNOFF_NETLIST]
    set vdd [env_number SIGNOFF_VDD]
    env_number SIGNOFF_TEMP
    if {![info exists ::env(SPICE_USERINIT_DIR)]
        || ![file readable [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]} {
        fail "SPICE_USERINIT_DIR does not hold signoff's .spiceinit"
    }
    foreach f {spice/osabalna.spice benches/fixture.spice spice/lna_degen.spice} {
        if {![file isfile [file join $root $f]]} {
            fail "[file join $root $f] is missing"
        }
    }
    set tt [expr {$corner eq "tt"}]
    cd $dir
    say "corner $corner, VDD $vdd V, $::env(SIGNOFF_TEMP) C"

    # c_nom as the array states it; the fixture must agree
    set c_nom [::osabalna::trim::read_c_nom [file join $root spice lna_degen.spice]]
    set fc [::osabalna::trim::read_fixture_c_nom [file join $root benches fixture.spice]]
    if {$fc ne "" && $fc != $c_nom} {
        fail "c_nom disagrees: spice/lna_degen.spice states $c_nom, benches/fixture.spice $fc"
    }

    # the core cut at its output stage's inputs
    set text [::osabalna::model::read_file $netlist SIGNOFF_NETLIST]
    lassign [::osabalna::carve::cut $text] cut moved
    write core_cut.spice $cut
    foreach {drain devices} $moved {
        say "cut: [llength $devices] devices off $drain ([join $devices {, }])"
    }
    set all [::osabalna::carve::subckts "$text\n$cut"]
    foreach cell {lna_bias lna_pd osabalna_core_cut} {
        if {![dict exists $all $cell]} {
            fail "SIGNOFF_NETLIST holds no subcircuit $cell"
        }
        dict set ports $cell [lindex [dict get $all $cell] 0]
    }

    # tools
    set osdi [file join $root build model osabalna.osdi]
    if {![file isfile $osdi]} {
        fail "$osdi is missing: make model builds it"
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on the path"
    }

    # transistor runs
    deck_blocks
    deck_codes
    deck_wake_bias
    deck_macro $tt
    set windows [deck_steps compression macro]
    set names {compression wake_bias codes blocks macro}
    if {$tt} {
        deck_wake wake_macro macro $macro_window
        set names [linsert $names 0 wake_macro]
    }
    run $names

    # fits
    set p [fit_blocks]
    set p [dict merge $p [fit_codes]]
    dict set p c_nom $c_nom
    lassign [fit_noise $p] pn gain_transistor
    set p [dict merge $p $pn]
    set p [dict merge $p [fit_compression $windows $p $gain_transistor]]
    set p [dict merge $p [fit_wake_bias]]
    write_params $p
    say "parameters written to osabalna_fit.spice"

    # model runs
    deck_model_ac $tt
    deck_model_ip3
    set names {model_ip3 model_ac}
    if {$tt} {
        set mwin [deck_steps model_p1db model]
        deck_wake model_wake model $model_window
        set names [linsert $names 0 model_wake model_p1db]
    }
    run $names

    # gain at 915 MHz
    set m [log_values model_ac {vout_p_dc vout_n_dc gain_db noise_factor t_source_k}]
    set gain_model [dict get $m gain_db]
    figure gain_error_db [format %.4f [expr {abs($gain_model - $gain_transistor)}]]
    figure gain_model_db [format %.4f $gain_model]
    figure gain_transistor_db [format %.4f $gain_transistor]

    # IIP3 from the lower and upper IM3, the worse of the two, where it holds still
    set worst {}
    set k 0
    foreach pw $ip3_powers {
        incr k
        set t [table model_ip3_$k.txt]
        set times [::osabalna::model::column $t time]
        set d [::osabalna::model::column $t d]
        set amp {}
        foreach f [list $tone_low $tone_high [expr {2*$tone_low - $tone_high}] [expr {2*$tone_high - $tone_low}]] {
            lappend amp [::osabalna::model::tone $times $d $f $ip3_settle [expr {round($f*$ip3_window)}]]
        }
        lassign $amp f1 f2 i_low i_high
        set low [::osabalna::model::iip3 $pw $f1 $i_low]
        set high [::osabalna::model::iip3 $pw $f2 $i_high]
        lappend worst [expr {-[lindex [::osabalna::model::worst [list [expr {-$low}] [expr {-$high}]]] 0]}]
        figure iip3_at_${k}_dbm [format %.3f [lindex $worst end]]
    }
    lassign [::osabalna::model::iip3_ladder $ip3_powers $worst] ip3 at
    figure iip3_dbm [format %.3f $ip3]
    figure iip3_tone_dbm $at

    # where the model stops being true, at tt
    if {$tt} {
        if {abs([dict get $m t_source_k] - 290) > 0.05} {
            fail "model_ac run: the source resistor sits at [dict get $m t_source_k] K, not 290 K"
        }
        figure nf_model_db [format %.4f [expr {10*log10([dict get $m noise_factor])}]]
        lassign [steps_gain model_p1db.txt $mwin] pins comp
        figure p1db_model_dbm [format %.3f [::osabalna::model::p1db $pins $comp]]
        foreach who {model macro} {
            set t [table ${who}_s11.txt]
            set s [::osabalna::model::column $t s11db]
            if {[llength $s] < 61} {
                fail "${who}_s11.txt: [llength $s] points, fewer than 61"
            }
            lassign [::osabalna::model::worst $s] v i
            set name [expr {$who eq "model" ? "model" : "transistor"}]
            figure s11_${name}_db [format %.3f $v]
            figure s11_${name}_mhz [format %.1f [expr {[lindex [::osabalna::model::column $t frequency] $i]/1e6}]]
        }
        foreach who {model_wake wake_macro} name {t_wake_model_ns t_wake_transistor_300ns_ns} {
            set pd [dict get [log_values $who pd_outp] pd_outp]
            if {$who eq "wake_macro" && $pd < 0.5*$vdd} {
                fail "$who run: OUTP sits at $pd V at the start; the macro is not in power-down"
            }
            lassign [wake_amplitudes $who.txt] amps final
            figure $name [format %.2f [expr {1e9*[::osabalna::model::wake_time $amps $final [expr {1.0/$freq}]]}]]
        }
    }

    # fitted parameters, in the units one reads them in
    foreach {n key scale fmt} {
        r_in_ohm r_in 1 %.4f c_in_pf c_in 1e12 %.5f
        gm_p_cg_ms gm_p_cg 1e3 %.4f gm_p_cs_ms gm_p_cs 1e3 %.4f r_outp_ohm r_outp 1 %.4f
        c_outp_pf c_outp 1e12 %.5f v_outp_v v_outp 1 %.5f
        gm_n_cs_ms gm_n_cs 1e3 %.4f gm_n_cg_ms gm_n_cg 1e3 %.4f r_outn_ohm r_outn 1 %.4f
        c_outn_pf c_outn 1e12 %.5f v_outn_v v_outn 1 %.5f
        gm_cs_ms gm_cs 1e3 %.4f r_unit_ohm r_unit 1 %.4f n0 n0 1 %.4f c_nom c_nom 1 %g
        v_sat_v v_sat 1 %.5f a3_per_v2 a3 1 %.5f e_in_nv e_in 1e9 %.5f tau_wake_ns tau_wake 1e9 %.4f
        r_iref_kohm r_iref 1e-3 %.4f
    } {
        figure $n [format $fmt [expr {$scale*[dict get $p $key]}]]
    }
    figure bench_s [format %.1f [expr {([clock milliseconds] - $::bench::began)/1000.0}]]
    foreach {n v} $figures {
        puts "$n = $v"
    }
}

# run as a script, not when sourced
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}
if {[catch {::bench::main} msg opts]} {
    puts stderr [dict get $opts -errorinfo]
    puts "model bench error: $msg"
    exit 1
}
exit 0
