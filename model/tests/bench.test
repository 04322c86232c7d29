# model bench tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set bench [file join $root model bench.tcl]
source $bench

proc error_of {script} {
    if {[catch {uplevel 1 $script} msg]} {
        return $msg
    }
    return "no error"
}

# run the bench with exactly these SIGNOFF_* variables and SPICE_USERINIT_DIR: {status last-line}
proc run_bench {vars} {
    set saved [array get ::env SIGNOFF_*]
    lappend saved {*}[array get ::env SPICE_USERINIT_DIR]
    foreach name [concat [array names ::env SIGNOFF_*] [array names ::env SPICE_USERINIT_DIR]] {
        unset ::env($name)
    }
    array set ::env $vars
    set status 0
    if {[catch {exec tclsh $::bench 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : $ec}]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    foreach name [concat [array names ::env SIGNOFF_*] [array names ::env SPICE_USERINIT_DIR]] {
        unset ::env($name)
    }
    array set ::env $saved
    list $status [lindex [split [string trimright $out \n] \n] end]
}

set work [makeDirectory model_bench_work]
set init [makeDirectory model_bench_init]
makeFile "set num_threads=1" .spiceinit $init
set header [makeFile "* header" header.spice $work]
set nocore [makeFile ".subckt lna_bias vdd vss\n.ends lna_bias\n" nocore.spice $work]
set good [list SIGNOFF_DIR $work SIGNOFF_CORNER tt SIGNOFF_HEADER $header \
    SIGNOFF_NETLIST $nocore SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27 SPICE_USERINIT_DIR $init]

# --- environment

test env-1.1 {no environment: exit 1, naming the variable} -body {
    run_bench {}
} -result {1 {model bench error: environment variable SIGNOFF_DIR is not set}}

test env-1.2 {a header that does not exist} -body {
    run_bench [dict replace $good SIGNOFF_HEADER /nonexistent/header.spice]
} -result {1 {model bench error: SIGNOFF_HEADER names "/nonexistent/header.spice", which is not a readable file}}

test env-1.3 {a supply that is not a number} -body {
    run_bench [dict replace $good SIGNOFF_VDD 1.8V]
} -result {1 {model bench error: environment variable SIGNOFF_VDD = "1.8V" is not a number}}

test env-1.4 {no start-up file for ngspice} -body {
    run_bench [dict remove $good SPICE_USERINIT_DIR]
} -result {1 {model bench error: SPICE_USERINIT_DIR does not hold signoff's .spiceinit}}

test env-1.5 {a work folder that does not exist} -body {
    run_bench [dict replace $good SIGNOFF_DIR /nonexistent/dir]
} -result {1 {model bench error: SIGNOFF_DIR "/nonexistent/dir" is not a folder}}

test env-1.6 {a netlist without the core: the carve fails before any simulation} -body {
    run_bench $good
} -result {1 {model bench error: carve: the netlist holds no subcircuit osabalna_core}}

test env-1.7 {a netlist whose core lacks the expected nets} -body {
    set f [makeFile ".subckt osabalna_core vdd vss rfin\nR1 rfin vss 50\n.ends osabalna_core\n" bare.spice $work]
    run_bench [dict replace $good SIGNOFF_NETLIST $f]
} -result {1 {model bench error: carve: osabalna_core has no net outcg, outcs, gcs, src, outp, outn: it is not the core the block decks expect}}

# --- runs and transcripts

set ::bench::dir $work

test run-1.1 {a clean transcript that reached its end passes} -body {
    makeFile "Doing analysis\ngain_db = 18.78\nmodel bench: macro done\n" macro.log $work
    set ::bench::results [dict create macro {ok 1.0}]
    ::bench::check_run macro
    ::bench::log_values macro gain_db
} -result {gain_db 18.78}

test run-1.2 {an error in the transcript voids the run} -body {
    makeFile "Error: unknown subckt: xdut\nmodel bench: macro done\n" macro.log $work
    set ::bench::results [dict create macro {ok 1.0}]
    error_of {::bench::check_run macro}
} -result {macro run reported: Error: unknown subckt: xdut}

test run-1.3 {an operating point found only by the transient op voids the run} -body {
    makeFile "Note: Transient op started\nmodel bench: blocks done\n" blocks.log $work
    set ::bench::results [dict create blocks {ok 1.0}]
    error_of {::bench::check_run blocks}
} -result {blocks run reported: Note: Transient op started}

test run-1.4 {a transcript that stops before its end fails} -body {
    makeFile "gain_db = 18.78\n" macro.log $work
    set ::bench::results [dict create macro {ok 1.0}]
    error_of {::bench::check_run macro}
} -result {macro run stopped before its end; see macro.log}

test run-1.5 {ngspice exiting with an error fails} -body {
    set ::bench::results [dict create macro {{ngspice exited with an error (child process exited abnormally)} 1.0}]
    error_of {::bench::check_run macro}
} -result {macro run: ngspice exited with an error (child process exited abnormally); see macro.log}

test run-1.6 {a transcript with no value fails, naming it} -body {
    makeFile "noise_factor = 2.2\nmodel bench: macro done\n" macro.log $work
    error_of {::bench::log_values macro {gain_db noise_factor}}
} -result {macro run gives no value for gain_db}

test run-1.7 {a value that does not parse fails} -body {
    makeFile "gain_db = 1.8.78\nmodel bench: macro done\n" macro.log $work
    error_of {::bench::log_values macro gain_db}
} -result {macro run, gain_db: "1.8.78" is not a number}

test run-1.8 {a missing transcript fails} -body {
    file delete [file join $work macro.log]
    error_of {::bench::log_values macro gain_db}
} -match glob -result {macro run: no file *macro.log}

# --- fits on the bench's own files

test fit-1.1 {the blocks' fit without its tables fails} -body {
    makeFile "vout_p_dc = 1.37\nvout_n_dc = 1.37\nv_iref = 0.76\nv_rfin_dc = 0.44\nmodel bench: blocks done\n" blocks.log $work
    error_of {::bench::fit_blocks}
} -match glob -result {blocks_rf.txt: no file *blocks_rf.txt}

# a wrdata table: the frequencies, then complex columns {name values}
proc wrdata_table {file freqs cols} {
    set head [list frequency]
    foreach {name vals} $cols {
        lappend head $name $name
    }
    set lines [list [join $head]]
    set k 0
    foreach f $freqs {
        set row [list $f]
        foreach {name vals} $cols {
            lappend row {*}[lindex $vals $k]
        }
        lappend lines [join $row]
        incr k
    }
    makeFile [join $lines \n] $file $::work
}

# blocks whose drains pass 4/(1 + jf/2 GHz) in antiphase; the CG drain's test current shows
# on the CS drain (50 ohm), not the other way; the stage loads each input with 5 mS and gives
# OUTP = 0.8 v(outcg) + CROSS v(outcs), OUTN = 0.8 v(outcs) + CROSS v(outcg), into 40 ohm
proc blocks_files {cross} {
    set w [expr {2*acos(-1)*915e6}]
    set freqs {366e6 549e6 732e6 915e6 1098e6 1281e6}
    set one [lmap f $freqs {::osabalna::model::cdiv {1.0 0.0} [list 1.0 [expr {$f/2e9}]]}]
    set h [lmap x $one {::osabalna::model::cmul {4.0 0.0} $x}]
    set hn [lmap x $one {::osabalna::model::cmul {-4.0 0.0} $x}]
    set n [llength $freqs]
    proc const {v n} {lrepeat $n $v}
    makeFile "vout_p_dc = 1.36\nvout_n_dc = 1.36\nv_iref = 0.76\nv_rfin_dc = 0.44\nmodel bench: blocks done\n" blocks.log $::work
    wrdata_table blocks_rf.txt $freqs [list hcg $h hcs $hn kdiv [const {0.9 0.0} $n] \
        yin [const [list 0.02 [expr {$w*1.9e-12}]] $n]]
    wrdata_table blocks_zdp.txt $freqs [list zdp [const {200.0 0.0} $n] zdpx [const {50.0 0.0} $n]]
    wrdata_table blocks_zdn.txt $freqs [list zdn [const {100.0 0.0} $n] zdnx [const {0.0 0.0} $n]]
    # run p drives fin_p, run n fin_n; each leaks a little onto the other input
    set yl [lmap f $freqs {list 0.0 [expr {2*acos(-1)*$f*30e-15}]}]
    foreach run {p n} v {{1.0 0.05} {0.1 1.0}} {
        lassign $v vp vn
        set op [expr {0.8*$vp + $cross*$vn}]
        set on [expr {0.8*$vn + $cross*$vp}]
        wrdata_table blocks_sf$run.txt $freqs [list vfinp [const [list $vp 0.0] $n] vfinn [const [list $vn 0.0] $n] \
            ifinp [const [list [expr {0.005*$vp}] 0.0] $n] ifinn [const [list [expr {0.005*$vn}] 0.0] $n] \
            voutp [const [list $op 0.0] $n] voutn [const [list $on 0.0] $n] ylp $yl yln $yl]
    }
    wrdata_table blocks_zo.txt $freqs [list zop [const {40.0 0.0} $n] zon [const {40.0 0.0} $n]]
}

test fit-1.5 {the blocks' fit: each output's two transconductances, the drains' cross impedance the right way round} -setup {
    set saved $::bench::c_stand
    set ::bench::c_stand 0.0
} -body {
    blocks_files -0.3
    set p [::bench::fit_blocks]
    # by hand: the loaded drains are (1 + Z_D·Y)^-1 = {{0.5 0} {-1/12 2/3}} times the sources
    # {4 -4}; with A that gives OUTP 1.7 (CG) + 0.8 (CS), OUTN -0.867 (CG) - 2.133 (CS), over 40 ohm
    lmap k {gm_p_cg gm_p_cs gm_n_cs gm_n_cg r_outp c_outp} {format %.4g [dict get $p $k]}
} -cleanup {
    set ::bench::c_stand $saved
} -result {0.0425 0.02 0.05333 0.02167 40 1.959e-12}

test fit-1.6 {a sink that adds the opposite drain against its own output fails} -setup {
    set saved $::bench::c_stand
    set ::bench::c_stand 0.0
} -body {
    blocks_files 0.3
    error_of {::bench::fit_blocks}
} -cleanup {
    set ::bench::c_stand $saved
} -result {OUTP's part from the CS drain works against its sum at 915 MHz (share -1.14)}

test fit-1.7 {the output stage's second run missing fails} -body {
    blocks_files -0.3
    file delete [file join $work blocks_sfn.txt]
    error_of {::bench::fit_blocks}
} -match glob -result {blocks_sfn.txt: no file *blocks_sfn.txt}

test fit-1.8 {a drain impedance table without its cross column fails} -body {
    blocks_files -0.3
    wrdata_table blocks_zdn.txt {366e6 549e6 732e6 915e6 1098e6 1281e6} [list zdn [lrepeat 6 {100.0 0.0}]]
    error_of {::bench::fit_blocks}
} -result {blocks_zdn.txt: no column zdnx}

test fit-1.9 {two stage runs that drive the same input fail} -body {
    blocks_files -0.3
    file copy -force [file join $work blocks_sfp.txt] [file join $work blocks_sfn.txt]
    error_of {::bench::fit_blocks}
} -result {the output stage's two runs do not tell its inputs apart at 366 MHz (a singular 2x2 matrix)}

test fit-1.2 {the codes' fit with a code missing fails} -body {
    set text "zdn_re = 80\nzdn_im = -27\n"
    for {set c 0} {$c < 15} {incr c} {
        append text "code${c}_re = -5\ncode${c}_im = 2\n"
    }
    makeFile $text codes.log $work
    error_of {::bench::fit_codes}
} -result {codes run gives no value for code15_re}

test fit-1.3 {the codes' fit reads Gm against code; an inverted array is caught} -body {
    set text "zdn_re = 80\nzdn_im = 0\n"
    for {set c 0} {$c < 16} {incr c} {
        # Gm falling with code: the array's bits reversed
        set g [::osabalna::model::gm_of_code 0.1 33 8 [expr {15 - $c}]]
        append text "code${c}_re = [expr {-80*$g}]\ncode${c}_im = 0\n"
    }
    makeFile $text codes.log $work
    error_of {::bench::fit_codes}
} -match glob -result {trim fit did not converge*}

test fit-1.4 {the codes' fit gives back gm, R_unit, n0} -body {
    set text "zdn_re = 80\nzdn_im = 0\n"
    for {set c 0} {$c < 16} {incr c} {
        set g [::osabalna::model::gm_of_code 0.1 33 8 $c]
        append text "code${c}_re = [expr {-80*$g}]\ncode${c}_im = 0\n"
    }
    makeFile $text codes.log $work
    set r [::bench::fit_codes]
    list [format %.4f [dict get $r gm_cs]] [format %.3f [dict get $r r_unit]] [format %.3f [dict get $r n0]]
} -result {0.1000 33.000 8.000}

test steps-1.1 {the stepped tone: one window a power, each after its settling} -body {
    lassign [::bench::steps] pwl windows stop
    list [llength $windows] [expr {[lindex $windows 0] == 11}] [expr {round($stop*915e6)}]
} -result {7 1 233}

removeDirectory model_bench_work
removeDirectory model_bench_init
cleanupTests
