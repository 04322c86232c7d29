# model fitting

package require Tcl 8.6

namespace eval ::osabalna::model {
    # plain decimal: no NaN, Inf, hex or padding
    variable number_re {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    variable pi [expr {acos(-1.0)}]
    variable boltzmann 1.380649e-23
    variable t_source 290.0

    # bench conventions: source, DC block, pad
    variable r_source 50.0
    variable c_block 100e-12
    variable c_pad 0.5e-12

    # 1 dB below final, as an amplitude ratio
    variable one_db [expr {pow(10.0, -1.0/20.0)}]
}

proc ::osabalna::model::fail {msg} {
    return -code error -errorcode {OSABALNA MODEL} $msg
}

# --- numbers and simulator output ----------------------------------------------------------

proc ::osabalna::model::number {text what} {
    variable number_re
    if {![regexp $number_re $text]} {
        fail "$what: \"$text\" is not a number"
    }
    set v [expr {double($text)}]
    if {$v != $v || abs($v) > 1e300} {
        fail "$what: \"$text\" is not finite"
    }
    return $v
}

# "name = value" lines of a transcript; each name once, as a number
proc ::osabalna::model::values {text names what} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            fail "$what prints $name twice"
        }
        dict set found $name [number $value "$what, $name"]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "$what gives no value for $name"
        }
    }
    return $found
}

proc ::osabalna::model::read_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$what: no file $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# a wrdata table: header of names, then rows of numbers
proc ::osabalna::model::table {path what} {
    set text [read_file $path $what]
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 2} {
        fail "$what: $path holds no rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows {}
    set n 0
    foreach line [lrange $lines 1 end] {
        incr n
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            fail "$what: row $n of $path has [llength $fields] fields, the header [llength $names]"
        }
        lappend rows [lmap v $fields {number $v "$what, row $n"}]
    }
    dict create names $names rows $rows what $what
}

# one column: real, or {re im} pairs where the name heads two columns
proc ::osabalna::model::column {tbl name} {
    set idx [lsearch -all -exact [dict get $tbl names] $name]
    switch -- [llength $idx] {
        1 {
            set i [lindex $idx 0]
            return [lmap row [dict get $tbl rows] {lindex $row $i}]
        }
        2 {
            lassign $idx i j
            if {$j != $i + 1} {
                fail "[dict get $tbl what]: the two columns of $name are apart"
            }
            return [lmap row [dict get $tbl rows] {list [lindex $row $i] [lindex $row $j]}]
        }
        default {
            fail "[dict get $tbl what]: no column $name"
        }
    }
}

# --- complex numbers as {re im} --------------------------------------------------------------

proc ::osabalna::model::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc ::osabalna::model::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc ::osabalna::model::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc ::osabalna::model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0.0} {
        fail "division by a complex zero"
    }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}

proc ::osabalna::model::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc ::osabalna::model::db {ratio} {
    if {$ratio <= 0} {
        fail "the decibels of $ratio"
    }
    expr {20.0*log10($ratio)}
}

# --- two drains into two outputs: 2x2 complex matrices as {{m00 m01} {m10 m11}} ------------

proc ::osabalna::model::mmul {a b} {
    set out {}
    foreach row $a {
        set r {}
        foreach j {0 1} {
            lappend r [cadd [cmul [lindex $row 0] [lindex $b 0 $j]] [cmul [lindex $row 1] [lindex $b 1 $j]]]
        }
        lappend out $r
    }
    return $out
}

proc ::osabalna::model::madd {a b} {
    lmap ra $a rb $b {lmap x $ra y $rb {cadd $x $y}}
}

proc ::osabalna::model::minv {m} {
    lassign [lindex $m 0] a b
    lassign [lindex $m 1] c d
    set det [csub [cmul $a $d] [cmul $b $c]]
    if {[cabs $det] <= 1e-300 || [cabs $det] < 1e-12*[cabs [cmul $a $d]]} {
        fail "a singular 2x2 matrix"
    }
    set k [cdiv {1.0 0.0} $det]
    set neg {-1.0 0.0}
    list [list [cmul $d $k] [cmul [cmul $neg $b] $k]] [list [cmul [cmul $neg $c] $k] [cmul $a $k]]
}

# an output stage from two excitations of its two inputs; column k of each matrix is run k
#   v: input voltages, i: currents into the inputs, o: output voltages
#   returns {y a}: input admittance, output over input
proc ::osabalna::model::from_runs {v i o} {
    set vi [minv $v]
    list [mmul $i $vi] [mmul $o $vi]
}

# each output's part from each drain's path: p(i,j), output i from drain j
#   h: the drains over RFIN, stand-ins on them; z_drain: the drains' impedance matrix, RFIN at AC
#   ground; y_stage, a_stage: the output stage's input admittance and gain matrices
# The drains' Norton currents drive the drains with their stand-ins swapped for the stage.
proc ::osabalna::model::compose_pair {freq h z_drain y_stage a_stage c_stand} {
    variable pi
    set jw [list 0.0 [expr {2*$pi*$freq*$c_stand}]]
    set y_drain [minv $z_drain]
    set y_stand [list [list [csub {0.0 0.0} $jw] {0.0 0.0}] [list {0.0 0.0} [csub {0.0 0.0} $jw]]]
    set m [mmul [minv [madd [madd $y_drain $y_stand] $y_stage]] $y_drain]
    set am [mmul $a_stage $m]
    lmap row $am {lmap x $row hj $h {cmul $x $hj}}
}

# each part's share of its sum, along the sum's phase; the shares add to 1
proc ::osabalna::model::shares {parts} {
    set total {0.0 0.0}
    foreach x $parts {
        set total [cadd $total $x]
    }
    set t2 [expr {[lindex $total 0]**2 + [lindex $total 1]**2}]
    if {$t2 == 0.0} {
        fail "shares of a zero sum"
    }
    lmap x $parts {expr {([lindex $x 0]*[lindex $total 0] + [lindex $x 1]*[lindex $total 1])/$t2}}
}

# --- gain path: one pole -------------------------------------------------------------------

# |H| = a0/sqrt(1 + (f/fp)^2) by least squares on 1/|H|^2 = c0 + c1·f^2
proc ::osabalna::model::fit_one_pole {freqs mags} {
    if {[llength $freqs] != [llength $mags] || [llength $freqs] < 2} {
        fail "one-pole fit: needs two or more points, as many gains as frequencies"
    }
    set fmax 0.0
    foreach f $freqs m $mags {
        if {$f <= 0 || $m <= 0} {
            fail "one-pole fit: frequency $f, gain $m"
        }
        set fmax [expr {max($fmax, $f)}]
    }
    set n 0
    set su 0.0; set sy 0.0; set suu 0.0; set suy 0.0
    foreach f $freqs m $mags {
        set u [expr {($f/$fmax)**2}]
        set y [expr {1.0/($m*$m)}]
        incr n
        set su [expr {$su + $u}]
        set sy [expr {$sy + $y}]
        set suu [expr {$suu + $u*$u}]
        set suy [expr {$suy + $u*$y}]
    }
    set det [expr {$n*$suu - $su*$su}]
    if {$det <= 0} {
        fail "one-pole fit: the frequencies do not differ"
    }
    set c1 [expr {($n*$suy - $su*$sy)/$det}]
    set c0 [expr {($sy - $c1*$su)/$n}]
    if {$c0 <= 0 || $c1 <= 0} {
        fail "one-pole fit: the gain does not fall as one pole does (c0 $c0, c1 $c1)"
    }
    set a0 [expr {1.0/sqrt($c0)}]
    set fp [expr {$fmax*sqrt($c0/$c1)}]
    set ss 0.0
    foreach f $freqs m $mags {
        set e [expr {20*log10([one_pole $a0 $fp $f]/$m)}]
        set ss [expr {$ss + $e*$e}]
    }
    dict create a0 $a0 fp $fp rms_db [expr {sqrt($ss/$n)}]
}

proc ::osabalna::model::one_pole {a0 fp f} {
    expr {$a0/sqrt(1.0 + ($f/$fp)**2)}
}

# --- trim: 1/Gm = 1/gm + R_unit/(n0 + code) ------------------------------------------------

proc ::osabalna::model::gm_of_code {gm r_unit n0 code} {
    expr {$gm/(1.0 + $gm*$r_unit/($n0 + $code))}
}

# for one n0, the linear fit of 1/Gm against 1/(n0 + code): {a r ss}
proc ::osabalna::model::TrimLine {codes gms n0} {
    set n [llength $codes]
    set sz 0.0; set sy 0.0; set szz 0.0; set szy 0.0
    foreach c $codes g $gms {
        set z [expr {1.0/($n0 + $c)}]
        set y [expr {1.0/$g}]
        set sz [expr {$sz + $z}]
        set sy [expr {$sy + $y}]
        set szz [expr {$szz + $z*$z}]
        set szy [expr {$szy + $z*$y}]
    }
    set det [expr {$n*$szz - $sz*$sz}]
    set r [expr {($n*$szy - $sz*$sy)/$det}]
    set a [expr {($sy - $r*$sz)/$n}]
    set ss 0.0
    foreach c $codes g $gms {
        set e [expr {$a + $r/($n0 + $c) - 1.0/$g}]
        set ss [expr {$ss + $e*$e}]
    }
    list $a $r $ss
}

# gm, R_unit and n0 from Gm against code
proc ::osabalna::model::fit_trim {codes gms} {
    if {[llength $codes] != [llength $gms] || [llength $codes] < 4} {
        fail "trim fit: needs four or more codes, as many Gm values as codes"
    }
    foreach c $codes g $gms {
        if {$c < 0 || $g <= 0} {
            fail "trim fit: code $c, Gm $g"
        }
    }
    if {[llength [lsort -unique -real $codes]] != [llength $codes]} {
        fail "trim fit: a code is repeated"
    }
    # n0 on a log grid, then golden section around the best
    set lo 0.05
    set hi 500.0
    set steps 400
    set best {}
    for {set i 0} {$i <= $steps} {incr i} {
        set n0 [expr {$lo*pow($hi/$lo, double($i)/$steps)}]
        set ss [lindex [TrimLine $codes $gms $n0] 2]
        if {$best eq "" || $ss < [lindex $best 1]} {
            set best [list $i $ss]
        }
    }
    set ib [lindex $best 0]
    if {$ib == 0 || $ib == $steps} {
        fail "trim fit did not converge: no n0 between $lo and $hi fits 1/Gm = 1/gm + R_unit/(n0 + code)"
    }
    set a [expr {$lo*pow($hi/$lo, double($ib - 1)/$steps)}]
    set b [expr {$lo*pow($hi/$lo, double($ib + 1)/$steps)}]
    set g [expr {(sqrt(5.0) - 1)/2}]
    for {set k 0} {$k < 200 && ($b - $a) > 1e-12*$b} {incr k} {
        set x1 [expr {$b - $g*($b - $a)}]
        set x2 [expr {$a + $g*($b - $a)}]
        if {[lindex [TrimLine $codes $gms $x1] 2] < [lindex [TrimLine $codes $gms $x2] 2]} {
            set b $x2
        } else {
            set a $x1
        }
    }
    set n0 [expr {($a + $b)/2}]
    lassign [TrimLine $codes $gms $n0] inv r ss
    if {$inv <= 0 || $r < 0} {
        fail "trim fit did not converge: 1/gm = $inv, R_unit = $r"
    }
    set gm [expr {1.0/$inv}]
    set se 0.0
    foreach c $codes m $gms {
        set e [expr {[gm_of_code $gm $r $n0 $c]/$m - 1}]
        set se [expr {$se + $e*$e}]
    }
    dict create gm $gm r_unit $r n0 $n0 rms_pct [expr {100*sqrt($se/[llength $codes])}]
}

# --- compression: y = V_sat·tanh((x + a3·x³)/V_sat) ----------------------------------------

proc ::osabalna::model::limiter {x v_sat a3} {
    expr {$v_sat*tanh(($x + $a3*$x*$x*$x)/$v_sat)}
}

# fundamental out over amplitude in, for x = A·cos(theta)
proc ::osabalna::model::describing {amp v_sat a3} {
    variable pi
    set m 64
    set s 0.0
    for {set i 0} {$i < $m} {incr i} {
        set c [expr {cos(2*$pi*$i/$m)}]
        set s [expr {$s + [limiter [expr {$amp*$c}] $v_sat $a3]*$c}]
    }
    expr {2.0*$s/$m/$amp}
}

# gain against amplitude in dB, from the first amplitude's
proc ::osabalna::model::compression_db {amps v_sat a3} {
    set ref [describing [lindex $amps 0] $v_sat $a3]
    lmap a $amps {expr {20*log10([describing $a $v_sat $a3]/$ref)}}
}

proc ::osabalna::model::CompressionResiduals {amps data p} {
    lassign $p lv b
    set v_sat [expr {exp($lv)}]
    set a3 [expr {$b/($v_sat*$v_sat)}]
    lmap m [compression_db $amps $v_sat $a3] d $data {expr {$m - $d}}
}

proc ::osabalna::model::SumSquares {r} {
    set s 0.0
    foreach e $r {
        set s [expr {$s + $e*$e}]
    }
    return $s
}

# Levenberg-Marquardt least squares of CMD's residuals, two parameters: {point cost steps}
proc ::osabalna::model::levenberg {cmd start {limit 100}} {
    set p $start
    set r [{*}$cmd $p]
    set cost [SumSquares $r]
    set lambda 1e-3
    for {set it 0} {$it < $limit} {incr it} {
        # Jacobian by central differences
        set cols {}
        foreach i {0 1} {
            set h [expr {1e-6*(1.0 + abs([lindex $p $i]))}]
            set pp $p
            set pm $p
            lset pp $i [expr {[lindex $p $i] + $h}]
            lset pm $i [expr {[lindex $p $i] - $h}]
            lappend cols [lmap a [{*}$cmd $pp] b [{*}$cmd $pm] {expr {($a - $b)/(2*$h)}}]
        }
        lassign $cols j0 j1
        set a00 0.0; set a01 0.0; set a11 0.0; set g0 0.0; set g1 0.0
        foreach x $j0 y $j1 e $r {
            set a00 [expr {$a00 + $x*$x}]
            set a01 [expr {$a01 + $x*$y}]
            set a11 [expr {$a11 + $y*$y}]
            set g0 [expr {$g0 + $x*$e}]
            set g1 [expr {$g1 + $y*$e}]
        }
        # damped step; a step that does not lower the cost raises the damping
        while 1 {
            set m00 [expr {$a00*(1 + $lambda) + 1e-30}]
            set m11 [expr {$a11*(1 + $lambda) + 1e-30}]
            set det [expr {$m00*$m11 - $a01*$a01}]
            if {$lambda > 1e12} {
                return [list $p $cost $it]
            }
            set d0 [expr {-($m11*$g0 - $a01*$g1)/$det}]
            set d1 [expr {-($m00*$g1 - $a01*$g0)/$det}]
            set q [list [expr {[lindex $p 0] + $d0}] [expr {[lindex $p 1] + $d1}]]
            if {![catch {{*}$cmd $q} rq]} {
                set cq [SumSquares $rq]
                if {$cq < $cost} {
                    break
                }
            }
            set lambda [expr {$lambda*4}]
        }
        set gain [expr {$cost - $cq}]
        set still [expr {abs($d0) + abs($d1) < 1e-9}]
        set p $q
        set r $rq
        set cost $cq
        set lambda [expr {max($lambda/3, 1e-12)}]
        if {$still || $gain <= 1e-12*$cost + 1e-30} {
            return [list $p $cost $it]
        }
    }
    fail "the fit did not converge in $limit steps"
}

# V_sat and a3 from gain (dB, against the first point) at input amplitudes
proc ::osabalna::model::fit_compression {amps comp_db} {
    if {[llength $amps] != [llength $comp_db] || [llength $amps] < 5} {
        fail "compression fit: needs five or more amplitudes, as many gains as amplitudes"
    }
    set prev 0
    foreach a $amps {
        if {$a <= $prev} {
            fail "compression fit: the amplitudes do not rise ($amps)"
        }
        set prev $a
    }
    if {[lindex $comp_db end] > -0.5} {
        fail "compression fit: the gain falls only [format %.3g [expr {-[lindex $comp_db end]}]] dB at the largest amplitude; the data stop short of compression"
    }
    set amax [lindex $amps end]
    set cmd [list ::osabalna::model::CompressionResiduals $amps $comp_db]
    set best {}
    foreach k {0.5 1.0 2.0} {
        foreach b {0.0 0.2 0.4} {
            set start [list [expr {log($k*$amax)}] $b]
            if {[catch {levenberg $cmd $start} r]} {
                continue
            }
            if {$best eq "" || [lindex $r 1] < [lindex $best 1]} {
                set best $r
            }
        }
    }
    if {$best eq ""} {
        fail "compression fit did not converge from any start"
    }
    lassign [lindex $best 0] lv b
    set v_sat [expr {exp($lv)}]
    set a3 [expr {$b/($v_sat*$v_sat)}]
    set rms [expr {sqrt([lindex $best 1]/[llength $amps])}]
    dict create v_sat $v_sat a3 $a3 rms_db $rms
}

# input power at -1 dB, interpolated in linear power as the P1dB bench does
proc ::osabalna::model::p1db {pins comp_db} {
    if {[lindex $comp_db 0] <= -1} {
        fail "P1dB: the gain is 1 dB down already at [lindex $pins 0] dBm"
    }
    for {set i 1} {$i < [llength $pins]} {incr i} {
        set c [lindex $comp_db $i]
        if {$c <= -1} {
            set c0 [lindex $comp_db $i-1]
            set x0 [expr {pow(10, [lindex $pins $i-1]/10.0)}]
            set x1 [expr {pow(10, [lindex $pins $i]/10.0)}]
            set x [expr {$x0 + (-1 - $c0)*($x1 - $x0)/($c - $c0)}]
            return [expr {10*log10($x)}]
        }
    }
    fail "P1dB: the gain has not fallen 1 dB at [lindex $pins end] dBm"
}

# input IP3 from one tone's power and the output's tone and IM3 amplitudes
proc ::osabalna::model::iip3 {p_tone_dbm fund im3} {
    if {$fund <= 0 || $im3 <= 0} {
        fail "IIP3: tone $fund, IM3 $im3"
    }
    expr {$p_tone_dbm + 10.0*log10($fund/$im3)}
}

# --- waveforms -------------------------------------------------------------------------------

# amplitude of the tone at FREQ over [t0, t0 + cycles/freq) of a uniform grid
proc ::osabalna::model::tone {times vals freq t0 cycles} {
    variable pi
    set t1 [expr {$t0 + $cycles/$freq}]
    set dt [expr {[lindex $times 1] - [lindex $times 0]}]
    set w [expr {2*$pi*$freq}]
    set n 0
    set sc 0.0
    set ss 0.0
    foreach t $times v $vals {
        if {$t < $t0 - $dt/2 || $t >= $t1 - $dt/2} {
            continue
        }
        set sc [expr {$sc + $v*cos($w*$t)}]
        set ss [expr {$ss + $v*sin($w*$t)}]
        incr n
    }
    set want [expr {round(($t1 - $t0)/$dt)}]
    if {$n != $want || abs(($t1 - $t0)/$dt - $want) > 1e-6*$want} {
        fail "tone at $freq Hz: the window from $t0 s holds $n samples, not a whole number of cycles ($want expected)"
    }
    expr {2.0*hypot($sc, $ss)/$n}
}

# the fundamental of each whole cycle k0..k1-1, its drift taken out
proc ::osabalna::model::cycle_amplitudes {times vals freq k0 k1} {
    variable pi
    set dt [expr {[lindex $times 1] - [lindex $times 0]}]
    set per [expr {1.0/$freq}]
    set spc [expr {round($per/$dt)}]
    if {abs($per/$dt - $spc) > 1e-6*$spc} {
        fail "cycle amplitudes: the grid of $dt s is not a whole fraction of the cycle"
    }
    if {[llength $times] < ($k1 + 1)*$spc} {
        fail "cycle amplitudes: the waveform stops before cycle [expr {$k1 + 1}] ends"
    }
    set w [expr {2*$pi*$freq}]
    set amps {}
    for {set k $k0} {$k < $k1} {incr k} {
        # the drift: the step from this cycle's mean to the next one's
        set m0 0.0
        set m1 0.0
        for {set i [expr {$k*$spc}]} {$i < ($k + 1)*$spc} {incr i} {
            set m0 [expr {$m0 + [lindex $vals $i]}]
            set m1 [expr {$m1 + [lindex $vals $i+$spc]}]
        }
        set slope [expr {($m1 - $m0)/$spc/$per}]
        set tk [lindex $times [expr {$k*$spc}]]
        set sc 0.0
        set ss 0.0
        for {set i [expr {$k*$spc}]} {$i < ($k + 1)*$spc} {incr i} {
            set t [lindex $times $i]
            set v [expr {[lindex $vals $i] - $slope*($t - $tk)}]
            set sc [expr {$sc + $v*cos($w*$t)}]
            set ss [expr {$ss + $v*sin($w*$t)}]
        }
        lappend amps [expr {2.0*hypot($sc, $ss)/$spc}]
    }
    return $amps
}

# end of the last cycle more than 1 dB from FINAL, counted from the first cycle's start
proc ::osabalna::model::wake_time {amps final per} {
    if {$final <= 0} {
        fail "wake-up: the final amplitude is $final"
    }
    set last -1
    set k 0
    foreach a $amps {
        if {$a <= 0 || abs(20*log10($a/$final)) > 1} {
            set last $k
        }
        incr k
    }
    if {$last < 0} {
        fail "wake-up: no cycle lies outside 1 dB of the final amplitude, so the start was not seen"
    }
    expr {($last + 1)*$per}
}

# tau of an RC that reaches 1 dB below final at t_wake
proc ::osabalna::model::tau_of_wake {t_wake} {
    variable one_db
    expr {$t_wake/log(1.0/(1.0 - $one_db))}
}

# --- input and noise -------------------------------------------------------------------------

# v(RFIN) over the source voltage, source through the DC block into pad || R_in || C_in
proc ::osabalna::model::input_transfer {r_in c_in freq} {
    variable pi
    variable r_source
    variable c_block
    variable c_pad
    set w [expr {2*$pi*$freq}]
    set y [list [expr {1.0/$r_in}] [expr {$w*($c_in + $c_pad)}]]
    set z [cdiv {1.0 0.0} $y]
    set zs [list $r_source [expr {-1.0/($w*$c_block)}]]
    cdiv $z [cadd $zs $z]
}

# white input noise voltage that gives noise factor F
proc ::osabalna::model::noise_voltage {factor h_in} {
    variable boltzmann
    variable t_source
    variable r_source
    if {$factor <= 1} {
        fail "noise: a noise factor of $factor is not above 1"
    }
    expr {sqrt(($factor - 1)*4*$boltzmann*$t_source*$r_source)*[cabs $h_in]}
}

# the largest value and where: {value index}
proc ::osabalna::model::worst {vals} {
    if {![llength $vals]} {
        fail "worst of no values"
    }
    set best 0
    for {set i 1} {$i < [llength $vals]} {incr i} {
        if {[lindex $vals $i] > [lindex $vals $best]} {
            set best $i
        }
    }
    list [lindex $vals $best] $best
}

# IIP3 where it holds still: from the strongest tones down, the first two neighbouring powers
# whose IIP3 agree within TOL dB; {iip3 power} at the weaker of the two
proc ::osabalna::model::iip3_ladder {powers values {tol 0.3}} {
    if {[llength $powers] != [llength $values] || [llength $powers] < 2} {
        fail "IIP3: needs two or more powers, as many values as powers"
    }
    set order [lsort -indices -real -decreasing $powers]
    for {set i 0} {$i < [llength $order] - 1} {incr i} {
        set a [lindex $order $i]
        set b [lindex $order $i+1]
        if {abs([lindex $values $a] - [lindex $values $b]) <= $tol} {
            return [list [lindex $values $b] [lindex $powers $b]]
        }
    }
    fail "IIP3: no two neighbouring powers of [join $powers {, }] dBm agree within $tol dB ([join [lmap v $values {format %.2f $v}] {, }] dBm); the IM3 never rises 3 dB per dB"
}
