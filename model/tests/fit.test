# model fitting tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] fit.tcl]
namespace eval ::osabalna::model {}
namespace path ::osabalna::model

proc near {a b rel} {
    expr {abs($a - $b) <= $rel*abs($b)}
}

# error message of a script, or "no error"
proc error_of {script} {
    if {[catch {uplevel 1 $script} msg]} {
        return $msg
    }
    return "no error"
}

set freqs {366e6 549e6 732e6 915e6 1098e6 1281e6}
set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set pins {-30 -20 -15 -12 -10 -8 -6}
set amps [lmap p $pins {expr {0.5*sqrt(8*50*1e-3*pow(10, $p/10.0))}}]

# --- one pole

test pole-1.1 {a one-pole response comes back within 1 %} -body {
    set m [lmap f $freqs {one_pole 4.8 2.06e9 $f}]
    set r [fit_one_pole $freqs $m]
    list [near [dict get $r a0] 4.8 0.01] [near [dict get $r fp] 2.06e9 0.01]
} -result {1 1}

test pole-1.2 {twice the gain is reported as twice the gain} -body {
    set m [lmap f $freqs {expr {2*[one_pole 4.8 2.06e9 $f]}}]
    set r [fit_one_pole $freqs $m]
    list [near [dict get $r a0] 9.6 0.01] [near [dict get $r fp] 2.06e9 0.01]
} -result {1 1}

test pole-1.3 {a gain that rises with frequency is no pole} -body {
    set m [lmap f $freqs {expr {1.0/[one_pole 1.0 2.06e9 $f]}}]
    error_of {fit_one_pole $freqs $m}
} -match glob -result {one-pole fit: the gain does not fall as one pole does*}

test pole-1.4 {one point is not a fit} -body {
    error_of {fit_one_pole {915e6} {4.0}}
} -match glob -result {one-pole fit: needs two or more points*}

# --- trim

test trim-1.1 {known gm, R_unit and n0 come back} -body {
    set g [lmap c $codes {gm_of_code 0.09 33.0 8.0 $c}]
    set r [fit_trim $codes $g]
    list [near [dict get $r gm] 0.09 1e-4] [near [dict get $r r_unit] 33.0 1e-4] \
        [near [dict get $r n0] 8.0 1e-4]
} -result {1 1 1}

test trim-1.2 {Gm twice as large: gm doubles, R_unit halves, n0 stays} -body {
    set g [lmap c $codes {expr {2*[gm_of_code 0.09 33.0 8.0 $c]}}]
    set r [fit_trim $codes $g]
    list [near [dict get $r gm] 0.18 1e-4] [near [dict get $r r_unit] 16.5 1e-4] \
        [near [dict get $r n0] 8.0 1e-4]
} -result {1 1 1}

test trim-1.3 {Gm falling with code (the code's sign swapped) does not fit} -body {
    set g [lmap c $codes {gm_of_code 0.09 33.0 8.0 [expr {15 - $c}]}]
    error_of {fit_trim $codes $g}
} -match glob -result {trim fit did not converge*}

test trim-1.4 {a zero Gm is refused} -body {
    error_of {fit_trim {0 1 2 3} {0.05 0.06 0 0.07}}
} -result {trim fit: code 2, Gm 0}

# --- compression

test comp-1.1 {known V_sat and a3 come back} -body {
    set d [compression_db $amps 0.25 -3.0]
    set r [fit_compression $amps $d]
    list [near [dict get $r v_sat] 0.25 1e-3] [near [dict get $r a3] -3.0 1e-3]
} -result {1 1}

test comp-1.2 {an odd term that expands: V_sat and a3 come back} -body {
    set d [compression_db $amps 0.11 30.0]
    set r [fit_compression $amps $d]
    list [near [dict get $r v_sat] 0.11 1e-3] [near [dict get $r a3] 30.0 1e-3]
} -result {1 1}

test comp-1.3 {amplitudes read twice too large: V_sat twice, a3 a quarter} -body {
    set d [compression_db $amps 0.25 -3.0]
    set r [fit_compression [lmap a $amps {expr {2*$a}}] $d]
    list [near [dict get $r v_sat] 0.5 1e-3] [near [dict get $r a3] -0.75 1e-3]
} -result {1 1}

test comp-1.4 {gain that rises with power (sign swapped) is refused} -body {
    set d [lmap c [compression_db $amps 0.25 -3.0] {expr {-$c}}]
    error_of {fit_compression $amps $d}
} -match glob -result {compression fit: the gain falls only * dB at the largest amplitude*}

# input amplitude at 1 dB of compression, by bisection
proc a1db {v_sat a3} {
    set lo 1e-3
    set hi 10.0
    for {set i 0} {$i < 80} {incr i} {
        set mid [expr {($lo + $hi)/2}]
        if {20*log10([describing $mid $v_sat $a3]) > -1} { set lo $mid } else { set hi $mid }
    }
    return $lo
}

# IIP3 over P1dB from the small-signal c1 = 1 and c3
proc ip3_over_1db {v_sat a3} {
    set c3 [expr {$a3 - 1.0/(3*$v_sat*$v_sat)}]
    expr {20*log10(sqrt(4.0/3/abs($c3))/[a1db $v_sat $a3])}
}

test comp-1.5 {a tanh alone fixes IIP3 over P1dB; the odd term moves it} -body {
    set a [ip3_over_1db 0.2 0]
    set b [ip3_over_1db 0.05 0]
    set c [ip3_over_1db 0.2 5.0]
    list [format %.2f $a] [format %.2f $b] [expr {abs($c - $a) > 1}]
} -result {8.96 8.96 1}

test comp-1.6 {the limiter is odd and limits at V_sat} -body {
    list [expr {[limiter 0.3 0.2 1.0] == -[limiter -0.3 0.2 1.0]}] [near [limiter 5.0 0.2 0.0] 0.2 1e-9]
} -result {1 1}

# --- P1dB and IIP3

test p1db-1.1 {the -1 dB crossing in linear power} -body {
    # -0.5 dB at 1 mW, -1.5 dB at 2 mW: -1 dB at 1.5 mW
    format %.4f [p1db {-10 0 3.0103} {0 -0.5 -1.5}]
} -result 1.7609

test p1db-1.2 {gain that never falls 1 dB fails} -body {
    error_of {p1db {-30 -20 -10} {0 -0.2 -0.9}}
} -result {P1dB: the gain has not fallen 1 dB at -10 dBm}

test p1db-1.3 {gain already 1 dB down at the first power fails} -body {
    error_of {p1db {-30 -20} {-1.2 -2}}
} -match glob -result {P1dB: the gain is 1 dB down already*}

test ip3-1.1 {IM3 60 dB under the tone at -40 dBm: IIP3 -10 dBm} -body {
    format %.3f [iip3 -40 1.0 1e-3]
} -result -10.000

test ip3-1.2 {a zero IM3 is an error, not an infinite IIP3} -body {
    error_of {iip3 -40 1.0 0.0}
} -result {IIP3: tone 1.0, IM3 0.0}

test ip3-2.1 {the ladder reads where two neighbours agree, strongest first} -body {
    iip3_ladder {-25 -35 -45 -55} {17.1 10.5 10.0 9.95}
} -result {9.95 -55}

test ip3-2.2 {the same ladder given weakest first} -body {
    iip3_ladder {-55 -45 -35 -25} {9.95 10.0 10.5 17.1}
} -result {9.95 -55}

test ip3-2.3 {the first agreeing pair from the top wins} -body {
    iip3_ladder {-25 -35 -45 -55} {10.1 10.0 12.0 12.1}
} -result {10.0 -35}

test ip3-2.4 {no two neighbours agree: an error} -body {
    error_of {iip3_ladder {-25 -35 -45} {17 13 9}}
} -match glob -result {IIP3: no two neighbouring powers*}

# --- worst value

test worst-1.1 {the larger of two, first} -body {
    worst {-8.1 -9.3}
} -result {-8.1 0}

test worst-1.2 {the larger of two, second} -body {
    worst {-9.3 -8.1}
} -result {-8.1 1}

test worst-1.3 {no values is an error} -body {
    error_of {worst {}}
} -result {worst of no values}

# --- waveforms

proc sine {amp freq phase n dt {ramp 0.0}} {
    set t {}
    set v {}
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$i*$dt}]
        lappend t $x
        lappend v [expr {$amp*sin(2*acos(-1)*$freq*$x + $phase) + $ramp*$x + 0.3}]
    }
    list $t $v
}

test tone-1.1 {a tone's amplitude over whole cycles} -body {
    lassign [sine 0.37 915e6 0.4 640 [expr {1/915e6/16}]] t v
    near [tone $t $v 915e6 [expr {5/915e6}] 20] 0.37 1e-9
} -result 1

test tone-1.2 {two tones apart: each read alone} -body {
    set dt [expr {100e-9/3200}]
    set t {}
    set v {}
    for {set i 0} {$i < 3200} {incr i} {
        set x [expr {$i*$dt}]
        lappend t $x
        lappend v [expr {0.2*cos(2*acos(-1)*910e6*$x) + 1e-3*sin(2*acos(-1)*900e6*$x)}]
    }
    list [near [tone $t $v 910e6 0 91] 0.2 1e-9] [near [tone $t $v 900e6 0 90] 1e-3 1e-9]
} -result {1 1}

test tone-1.3 {a window past the waveform's end fails} -body {
    lassign [sine 0.37 915e6 0.4 160 [expr {1/915e6/16}]] t v
    error_of {tone $t $v 915e6 [expr {5/915e6}] 20}
} -match glob -result {tone at 915e6 Hz: the window from * holds * samples, not a whole number of cycles*}

test cycles-1.1 {each cycle's amplitude, a drift taken out} -body {
    lassign [sine 0.05 915e6 1.0 [expr {16*12}] [expr {1/915e6/16}] 2e6] t v
    set a [cycle_amplitudes $t $v 915e6 2 10]
    list [llength $a] [near [lindex $a 0] 0.05 1e-3] [near [lindex $a end] 0.05 1e-3]
} -result {8 1 1}

test cycles-1.2 {a waveform that stops early fails} -body {
    lassign [sine 0.05 915e6 1.0 [expr {16*5}] [expr {1/915e6/16}]] t v
    error_of {cycle_amplitudes $t $v 915e6 0 10}
} -match glob -result {cycle amplitudes: the waveform stops before*}

test wake-1.1 {t_wake: the end of the last cycle more than 1 dB off} -body {
    format %.3g [wake_time {0.01 0.5 0.85 0.95 0.99 1.0} 1.0 1e-9]
} -result 3e-09

test wake-1.2 {a cycle 1 dB high counts as well as one low} -body {
    format %.3g [wake_time {0.5 1.2 1.0 1.0} 1.0 1e-9]
} -result 2e-09

test wake-1.3 {no cycle out of band: the start was not seen} -body {
    error_of {wake_time {1.0 0.99 1.0} 1.0 1e-9}
} -match glob -result {wake-up: no cycle lies outside 1 dB*}

test wake-1.4 {tau: t_wake = ln(1/(1 - 10^(-1/20))) tau = 2.219 tau} -body {
    format %.4f [expr {61e-9/[tau_of_wake 61e-9]}]
} -result 2.2187

# --- composition, input, noise

# complex 2x2 matrices to three decimals
proc mfmt {m} {
    lmap row $m {lmap x $row {lmap v $x {format %.3f [expr {abs($v) < 5e-13 ? 0.0 : $v}]}}}
}

test matrix-1.1 {a known inverse, and the product gives the unit matrix} -body {
    set m {{{2.0 1.0} {1.0 0.0}} {{0.0 -1.0} {3.0 0.0}}}
    list [mfmt [minv $m]] [mfmt [mmul $m [minv $m]]]
} -result {{{{0.346 -0.231} {-0.115 0.077}} {{0.077 0.115} {0.308 -0.038}}} {{{1.000 0.000} {0.000 0.000}} {{0.000 0.000} {1.000 0.000}}}}

test matrix-1.2 {a singular matrix is an error, not a huge inverse} -body {
    error_of {minv {{{1.0 0.0} {2.0 0.0}} {{2.0 0.0} {4.0 0.0}}}}
} -result {a singular 2x2 matrix}

test runs-1.1 {the stage's admittance and gain come back from two mixed runs} -body {
    set y {{{0.001 0.002} {0.0 -0.0001}} {{0.0 0.0002} {0.001 0.0021}}}
    set a {{{0.8 -0.05} {-0.3 0.02}} {{-0.28 0.01} {0.79 -0.06}}}
    # each run drives one input; the other answers through its own drive resistor
    set v {{{1.0 0.0} {0.1 0.02}} {{-0.05 0.01} {0.9 -0.1}}}
    lassign [from_runs $v [mmul $y $v] [mmul $a $v]] yb ab
    list [expr {[mfmt $yb] eq [mfmt $y]}] [mfmt $ab]
} -result {1 {{{0.800 -0.050} {-0.300 0.020}} {{-0.280 0.010} {0.790 -0.060}}}}

test runs-1.2 {two runs that drive the same input cannot be told apart} -body {
    set v {{{1.0 0.0} {1.0 0.0}} {{0.1 0.0} {0.1 0.0}}}
    error_of {from_runs $v $v $v}
} -result {a singular 2x2 matrix}

test compose-1.1 {a stand-in equal to the stage's input, no cross: each drain reaches its own output as it was} -body {
    set w [expr {2*acos(-1)*915e6}]
    set jc [list 0.0 [expr {$w*0.2e-12}]]
    set z [list [list [cdiv {1 0} {0.004 0.001}] {0 0}] [list {0 0} [cdiv {1 0} {0.01 0.0}]]]
    set p [compose_pair 915e6 {{5.0 -2.0} {-3.0 1.0}} $z [list [list $jc {0 0}] [list {0 0} $jc]] \
        {{{0.8 -0.03} {0 0}} {{0 0} {0.7 0.0}}} 0.2e-12]
    # against the products worked by hand: (5 - 2j)(0.8 - 0.03j), (-3 + j)0.7
    mfmt $p
} -result {{{3.940 -1.750} {0.000 0.000}} {{0.000 0.000} {-2.100 0.700}}}

test compose-1.2 {a stage that loads twice the drain's conductance: a third of the gain} -body {
    set z {{{200.0 0.0} {0 0}} {{0 0} {200.0 0.0}}}
    set p [compose_pair 915e6 {{6.0 0.0} {-6.0 0.0}} $z {{{0.01 0.0} {0 0}} {{0 0} {0.01 0.0}}} \
        {{{1.0 0.0} {0 0}} {{0 0} {1.0 0.0}}} 0.0]
    mfmt $p
} -result {{{2.000 0.000} {0.000 0.000}} {{0.000 0.000} {-2.000 0.000}}}

test compose-1.3 {cross-driven sinks: each output gains the opposite drain's part, in phase} -body {
    # drains in antiphase; OUTP = 0.8 v(outcg) - 0.3 v(outcs), OUTN = 0.8 v(outcs) - 0.3 v(outcg)
    set z {{{100.0 0.0} {0 0}} {{0 0} {100.0 0.0}}}
    set p [compose_pair 915e6 {{4.0 0.0} {-4.0 0.0}} $z {{{0 0} {0 0}} {{0 0} {0 0}}} \
        {{{0.8 0.0} {-0.3 0.0}} {{-0.3 0.0} {0.8 0.0}}} 0.0]
    mfmt $p
} -result {{{3.200 0.000} {1.200 0.000}} {{-1.200 0.000} {-3.200 0.000}}}

test compose-1.4 {a stage input loading the opposite drain moves both drains} -body {
    # the N input draws 0.005 S per volt of the P input: v(outcs) falls by 0.005 x 100 x v(outcg)
    set z {{{100.0 0.0} {0 0}} {{0 0} {100.0 0.0}}}
    set p [compose_pair 915e6 {{4.0 0.0} {-4.0 0.0}} $z {{{0 0} {0 0}} {{0.005 0.0} {0 0}}} \
        {{{1.0 0.0} {0 0}} {{0 0} {1.0 0.0}}} 0.0]
    mfmt $p
} -result {{{4.000 0.000} {0.000 0.000}} {{-2.000 0.000} {-4.000 0.000}}}

test shares-1.1 {shares along the sum, larger first} -body {
    lmap x [shares {{3.0 0.0} {1.0 0.0}}] {format %.4f $x}
} -result {0.7500 0.2500}

test shares-1.2 {shares along the sum, larger second} -body {
    lmap x [shares {{0.0 -1.0} {0.0 -3.0}}] {format %.4f $x}
} -result {0.2500 0.7500}

test shares-1.3 {a part against the sum has a negative share; the shares still add to 1} -body {
    lmap x [shares {{3.0 0.0} {-1.0 0.0}}] {format %.4f $x}
} -result {1.5000 -0.5000}

test shares-1.4 {a part in quadrature counts for nothing along the sum} -body {
    lmap x [shares {{2.0 0.0} {0.0 1.0}}] {format %.4f $x}
} -result {0.8000 0.2000}

test shares-1.5 {a zero sum is an error} -body {
    error_of {shares {{1.0 0.0} {-1.0 0.0}}}
} -result {shares of a zero sum}

test input-1.1 {a matched port without capacitance: half the source voltage} -body {
    set h [input_transfer 50.0 0.0 915e6]
    # only the pad and the DC block stay: check against the divider worked by hand
    set w [expr {2*acos(-1)*915e6}]
    set y [list 0.02 [expr {$w*0.5e-12}]]
    set z [cdiv {1 0} $y]
    set want [cdiv $z [cadd [list 50.0 [expr {-1/($w*100e-12)}]] $z]]
    list [near [cabs $h] [cabs $want] 1e-12] [expr {abs([cabs $h] - 0.5) < 0.03}]
} -result {1 1}

test noise-1.1 {noise factor 2 at a half-voltage port: half the source's own noise} -body {
    set e [noise_voltage 2.0 {0.5 0.0}]
    near $e [expr {0.5*sqrt(4*1.380649e-23*290*50)}] 1e-12
} -result 1

test noise-1.2 {a noise factor under 1 is refused} -body {
    error_of {noise_voltage 0.9 {0.5 0.0}}
} -result {noise: a noise factor of 0.9 is not above 1}

# --- simulator output

test values-1.1 {names and values from a transcript} -body {
    values "Doing analysis\ngain_db = 1.8782e+01\nnoise_factor = 2.27\n" {gain_db noise_factor} deck
} -result {gain_db 18.782 noise_factor 2.27}

test values-1.2 {a transcript with no value fails, naming it} -body {
    error_of {values "Doing analysis\nnoise_factor = 2.27\n" {gain_db noise_factor} deck}
} -result {deck gives no value for gain_db}

test values-1.3 {a value that is not a number fails} -body {
    error_of {values "gain_db = nan\n" {gain_db} deck}
} -result {deck, gain_db: "nan" is not a number}

test values-1.4 {a value printed twice fails} -body {
    error_of {values "gain_db = 1\ngain_db = 2\n" {gain_db} deck}
} -result {deck prints gain_db twice}

test number-1.1 {garbled numbers fail} -body {
    list [error_of {number 1.2.3 x}] [error_of {number 0x10 x}] [error_of {number "" x}] [number -4.5e-3 x]
} -result {{x: "1.2.3" is not a number} {x: "0x10" is not a number} {x: "" is not a number} -0.0045}

set dir [makeDirectory fit_tables]

test table-1.1 {a wrdata table: complex and real columns} -body {
    set f [makeFile " frequency h h g\n 1e8 1.0 -2.0 3.0\n 2e8 4.0 5.0 6.0\n" t1.txt $dir]
    set t [table $f t1]
    list [column $t frequency] [column $t h] [column $t g]
} -result {{100000000.0 200000000.0} {{1.0 -2.0} {4.0 5.0}} {3.0 6.0}}

test table-1.2 {a missing file fails} -body {
    error_of {table [file join $dir none.txt] t0}
} -match glob -result {t0: no file *none.txt}

test table-1.3 {a short row fails} -body {
    set f [makeFile " time d\n 0 1.0\n 1e-9\n" t2.txt $dir]
    error_of {table $f t2}
} -match glob -result {t2: row 2 of * has 1 fields, the header 2}

test table-1.4 {a header alone fails} -body {
    set f [makeFile " time d\n" t3.txt $dir]
    error_of {table $f t3}
} -match glob -result {t3: * holds no rows}

test table-1.5 {a non-number in a row fails} -body {
    set f [makeFile " time d\n 0 1.0\n 1e-9 -nan\n" t4.txt $dir]
    error_of {table $f t4}
} -result {t4, row 2: "-nan" is not a number}

test table-1.6 {a column that is not there fails} -body {
    set f [makeFile " time d\n 0 1.0\n" t5.txt $dir]
    error_of {column [table $f t5] r}
} -result {t5: no column r}

removeDirectory fit_tables
cleanupTests
