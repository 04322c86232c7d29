# CS stage, cascode and degeneration array

proc cs_stage_draw {cell} {

    # painters, in um
    set s [magic::u2i 1]
    set rect [list {s layer x1 y1 x2 y2} {
        set a [expr {round(min($x1, $x2) * $s)}]
        set b [expr {round(min($y1, $y2) * $s)}]
        set c [expr {round(max($x1, $x2) * $s)}]
        set d [expr {round(max($y1, $y2) * $s)}]
        box values $a $b $c $d
        paint $layer
    }]
    set text [list {s layer x1 y1 x2 y2 name} {
        box values [expr {round($x1 * $s)}] [expr {round($y1 * $s)}] \
            [expr {round($x2 * $s)}] [expr {round($y2 * $s)}]
        label $name c $layer
    }]
    set place [list {s name x y turn} {
        select cell $name
        switch $turn {
            sideways {sideways}
            clockwise {clockwise 90}
        }
        set bb [select bbox]
        move [expr {round($x * $s) - [lindex $bb 0]}] [expr {round($y * $s) - [lindex $bb 1]}]
        select clear
    }]

    # gate strap: poly bar, poly contact rows, li, met1 pads with via1 to the met2 plate
    # Fingers come without gate contacts; this bar contacts every finger end.
    set strap [list {s rect x1 x2 de dir pads} {
        set t $dir
        apply $rect $s poly $x1 [expr {$de + $t * 0.08}] $x2 [expr {$de + $t * 1.12}]
        apply $rect $s li $x1 [expr {$de + $t * 0.19}] $x2 [expr {$de + $t * 1.04}]
        apply $rect $s pc [expr {$x1 + 0.08}] [expr {$de + $t * 0.19}] \
            [expr {$x2 - 0.08}] [expr {$de + $t * 1.04}]
        foreach xc $pads {
            apply $rect $s m1 [expr {$xc - 0.215}] [expr {$de + $t * 0.16}] \
                [expr {$xc + 0.215}] [expr {$de + $t * 1.07}]
            apply $rect $s mcon [expr {$xc - 0.085}] [expr {$de + $t * 0.22}] \
                [expr {$xc + 0.085}] [expr {$de + $t * 1.01}]
            apply $rect $s via1 [expr {$xc - 0.13}] [expr {$de + $t * 0.19}] \
                [expr {$xc + 0.13}] [expr {$de + $t * 1.04}]
        }
    }]

    # CS gate strap: poly bar, poly contact rows, li, and a short pad of stacked cuts to met3
    # Nothing in met1 or met2 runs along the strap; the met3 plate feeds every pad.
    set cs_strap [list {s rect x1 x2 de dir pads h1 hpc} {
        set t $dir
        set e0 [expr {0.19 + $hpc}]
        apply $rect $s poly $x1 [expr {$de + $t * 0.08}] $x2 [expr {$de + $t * ($e0 + 0.08)}]
        apply $rect $s li $x1 [expr {$de + $t * 0.19}] $x2 [expr {$de + $t * $e0}]
        apply $rect $s pc [expr {$x1 + 0.08}] [expr {$de + $t * 0.19}] \
            [expr {$x2 - 0.08}] [expr {$de + $t * $e0}]
        set e1 [expr {0.16 + $h1}]
        foreach xc $pads {
            apply $rect $s m1 [expr {$xc - 0.16}] [expr {$de + $t * 0.16}] \
                [expr {$xc + 0.16}] [expr {$de + $t * $e1}]
            apply $rect $s mcon [expr {$xc - 0.085}] [expr {$de + $t * 0.22}] \
                [expr {$xc + 0.085}] [expr {$de + $t * ($e1 - 0.06)}]
            apply $rect $s via1 [expr {$xc - 0.13}] [expr {$de + $t * 0.19}] \
                [expr {$xc + 0.13}] [expr {$de + $t * ($e1 - 0.03)}]
            apply $rect $s m2 [expr {$xc - 0.185}] [expr {$de + $t * 0.145}] \
                [expr {$xc + 0.185}] [expr {$de + $t * ($e1 + 0.005)}]
            apply $rect $s via2 [expr {$xc - 0.14}] [expr {$de + $t * 0.19}] \
                [expr {$xc + 0.14}] [expr {$de + $t * ($e1 - 0.04)}]
        }
    }]

    # substrate ring: ptap, li, and met1 on the sides listed
    set ring [list {s rect x1 y1 x2 y2 sides} {
        set e 0.5
        set sl [list b [list $x1 $y1 $x2 [expr {$y1 + $e}]] t [list $x1 [expr {$y2 - $e}] $x2 $y2] \
            l [list $x1 $y1 [expr {$x1 + $e}] $y2] r [list [expr {$x2 - $e}] $y1 $x2 $y2]]
        foreach {side r} $sl {
            lassign $r a b c d
            apply $rect $s psd $a $b $c $d
            apply $rect $s li [expr {$a + 0.085}] [expr {$b + 0.085}] [expr {$c - 0.085}] [expr {$d - 0.085}]
            apply $rect $s psc [expr {$a + 0.165}] [expr {$b + 0.165}] [expr {$c - 0.165}] [expr {$d - 0.165}]
            if {[string first $side $sides] >= 0} {
                apply $rect $s m1 [expr {$a + 0.085}] [expr {$b + 0.085}] [expr {$c - 0.085}] [expr {$d - 0.085}]
                apply $rect $s mcon [expr {$a + 0.165}] [expr {$b + 0.165}] [expr {$c - 0.165}] [expr {$d - 0.165}]
            }
        }
    }]

    # cell
    cellname create $cell
    load $cell
    set saveunits [units]
    set savesnap [snap]
    snap internal
    box values 0 0 0 0

    # floorplan
    set pitch 11.1
    set ncol 25
    set xa 2.5
    set x0 [expr {$xa + $pitch * 12.5}]
    set xr [expr {$xa + $pitch * $ncol}]
    set xedge [expr {$xr + 1.5}]
    set xright [expr {$xedge + 0.25}]
    set h_vss 10.0
    set y_ring0 [expr {$h_vss + 0.5}]
    set y_bus [expr {$y_ring0 + 1.1}]
    set y_switch [expr {$y_ring0 + 6.2}]
    set y_node [expr {$y_ring0 + 18.3}]
    set y_res [expr {$y_ring0 + 20.0}]
    set y_plane [expr {$y_res - 0.2}]
    set y_band0 [expr {$y_res + 18.0}]
    set y_band1 [expr {$y_band0 + 24.0}]
    set y_ring1 [expr {$y_band1 + 0.5}]
    set src_run 4.0
    set drn_run 0.5
    set w_cross 0.17
    set h_pad 0.45
    set n_row 2
    set h_pc [expr {0.17 + 0.34 * ($n_row - 1)}]
    set y_gate0 [expr {$y_ring1 + 1.0}]
    set y_gate3 [expr {$y_ring1 + 11.5}]
    set src_top [expr {$y_ring1 + 4.0}]
    set w_cs 3.5
    set nf_half 100
    set w_cc 4.0
    set nf_cc 125
    set w_sw 10.0
    set nf_sw 10
    set l_ch 0.15

    # array order
    # One trim0 unit at the centre; pairs mirrored about it, interleaved by weight.
    set by_distance {trim0 trim3 en trim2 trim3 en trim1 en trim3 trim2 en trim3}
    set bus_index {trim0 0 trim1 1 trim2 2 trim3 3 en 4}
    set order [list dummy]
    for {set k 1} {$k < $ncol - 1} {incr k} {
        lappend order [lindex $by_distance [expr {abs($k - 12)}]]
    }
    lappend order dummy

    # array devices
    set count [dict create en 0 trim0 0 trim1 0 trim2 0 trim3 0 dummy 0]
    for {set k 0} {$k < $ncol} {incr k} {
        set g [lindex $order $k]
        set i [dict get $count $g]
        dict incr count $g
        set cx [expr {$xa + $pitch * ($k + 0.5)}]
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__res_generic_po XR_${g}_$i w 16 l 6.29 guard 0
        apply $place $s XR_${g}_$i [expr {$cx - 5.295}] $y_res clockwise
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 XS_${g}_$i w $w_sw l $l_ch nf $nf_sw guard 0
        apply $place $s XS_${g}_$i [expr {$cx - 2.545}] $y_switch none
    }

    # CS halves, dummies and cascode
    set cs_w [expr {0.77 + ($nf_half - 1) * 0.48}]
    set cc_w [expr {0.77 + ($nf_cc - 1) * 0.48}]
    set cs_db [expr {$y_ring1 + 0.5 + $src_run + 1.12}]
    set cs_dt [expr {$cs_db + $w_cs}]
    set dcs0 [expr {$cs_dt + 1.12 + $drn_run}]
    set dcs1 [expr {$dcs0 + 1.5}]
    set cc_db [expr {$dcs1 + 1.25}]
    set cc_dt [expr {$cc_db + $w_cc}]
    set a_llx [expr {$x0 - 0.15 - $cs_w}]
    set b_llx [expr {$x0 + 0.15}]
    set b_urx [expr {$b_llx + $cs_w}]
    set c_llx [expr {$x0 - $cc_w / 2.0}]
    set c_urx [expr {$x0 + $cc_w / 2.0}]
    set nocon [list guard 0 viagate 0 min_allc 0 topc 0 botc 0]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 XMCS_a w $w_cs l $l_ch nf $nf_half {*}$nocon
    apply $place $s XMCS_a $a_llx [expr {$cs_db - 0.13}] none
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 XMCS_b w $w_cs l $l_ch nf $nf_half {*}$nocon
    apply $place $s XMCS_b $b_llx [expr {$cs_db - 0.13}] sideways
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 XMCC w $w_cc l $l_ch nf $nf_cc {*}$nocon
    apply $place $s XMCC $c_llx [expr {$cc_db - 0.13}] none
    set dummy_x [list [expr {$a_llx - 1.55}] [expr {$b_urx + 0.3}]]
    foreach dx $dummy_x side {l r} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 XMCS_dummy_$side w $w_cs l $l_ch nf 2 guard 0 viagate 0
        apply $place $s XMCS_dummy_$side $dx [expr {$cs_db - 0.44}] none
    }

    # S/D positions
    set xs_a {}
    set xs_b {}
    for {set j 0} {$j <= $nf_half} {incr j} {
        lappend xs_a [expr {$a_llx + 0.145 + 0.48 * $j}]
        lappend xs_b [expr {$b_urx - 0.145 - 0.48 * $j}]
    }
    set xs_c {}
    for {set j 0} {$j <= $nf_cc} {incr j} {
        lappend xs_c [expr {$c_llx + 0.145 + 0.48 * $j}]
    }

    # CS gate straps
    set top_pads {}
    set bot_pads {}
    for {set j 1} {$j <= $nf_half} {incr j} {
        foreach x [list [lindex $xs_a $j] [lindex $xs_b $j]] {
            if {$j % 2} {lappend top_pads $x} else {lappend bot_pads $x}
        }
    }
    set cs_x1 [expr {$a_llx + 0.22}]
    set cs_x2 [expr {$b_urx - 0.22}]
    apply $cs_strap $s $rect $cs_x1 $cs_x2 $cs_dt 1 $top_pads $h_pad $h_pc
    apply $cs_strap $s $rect $cs_x1 $cs_x2 $cs_db -1 $bot_pads $h_pad $h_pc
    set cs_pads [expr {[llength $top_pads] + [llength $bot_pads]}]

    # CS drains up, sources down
    for {set j 0} {$j <= $nf_half} {incr j} {
        foreach x [list [lindex $xs_a $j] [lindex $xs_b $j]] {
            set hw [expr {$w_cross / 2.0}]
            if {$j % 2 == 0} {
                apply $rect $s m1 [expr {$x - $hw}] $cs_dt [expr {$x + $hw}] [expr {$dcs0 + 0.1}]
            } else {
                apply $rect $s m1 [expr {$x - $hw}] [expr {$src_top - 0.1}] [expr {$x + $hw}] $cs_db
            }
        }
    }

    # CS source plane under the gate plate
    # The risers merge just below the strap, so the met3 above sees one flat plate, not a comb.
    set sx1 [expr {[lindex $xs_a 1] - 0.15}]
    set sx2 [expr {[lindex $xs_b 1] + 0.15}]
    apply $rect $s m1 $sx1 [expr {$y_band1 - 0.5}] $sx2 $src_top

    # CS gate plate: met3 over the whole CS, fed from the band at its left end
    set px1 [expr {$a_llx - 2.0}]
    set px2 $b_urx
    set plate_cs [list $px1 $y_gate0 $px2 [expr {$cs_dt + 0.2 + $h_pad}]]
    apply $rect $s m3 {*}$plate_cs

    # met4 over the plate's fed half
    # Only the fed half: each um of met4 adds gcs capacitance (over the whole plate 10 fF,
    # 3.5 of them to src), and the far half carries an eighth of the gate current.
    set m4_x2 [expr {$a_llx + 0.5 * ($b_urx - $a_llx)}]
    set m4_y1 [expr {[lindex $plate_cs 1] + 1.5}]
    set m4_y2 [expr {[lindex $plate_cs 3] - 1.5}]
    apply $rect $s m4 $px1 $m4_y1 $m4_x2 $m4_y2
    for {set x [expr {$px1 + 1.0}]} {$x < $m4_x2 - 3.0} {set x [expr {$x + 20.0}]} {
        apply $rect $s via3 $x [expr {$m4_y1 + 0.2}] [expr {$x + 2.0}] [expr {$m4_y2 - 0.2}]
    }
    apply $rect $s via3 [expr {$m4_x2 - 2.4}] [expr {$m4_y1 + 0.2}] [expr {$m4_x2 - 0.4}] [expr {$m4_y2 - 0.2}]

    # CS dummies tied off
    foreach dx $dummy_x side {l r} {
        apply $rect $s li $dx [expr {$cs_db - 0.44}] [expr {$dx + 1.25}] [expr {$cs_dt + 0.44}]
        if {$side eq "l"} {
            apply $rect $s li [expr {$x0 - 52.4}] [expr {$cs_db + 1.0}] $dx [expr {$cs_db + 2.5}]
        } else {
            apply $rect $s li [expr {$dx + 1.25}] [expr {$cs_db + 1.0}] [expr {$x0 + 52.4}] [expr {$cs_db + 2.5}]
        }
    }

    # cascode gate straps
    set top_pads {}
    set bot_pads {}
    for {set j 1} {$j < $nf_cc} {incr j} {
        if {$j % 2} {lappend top_pads [lindex $xs_c $j]} else {lappend bot_pads [lindex $xs_c $j]}
    }
    apply $strap $s $rect [expr {$c_llx + 0.22}] [expr {$c_urx - 0.22}] $cc_dt 1 $top_pads
    apply $strap $s $rect [expr {$c_llx + 0.22}] [expr {$c_urx - 0.22}] $cc_db -1 $bot_pads
    set cc_pads [expr {[llength $top_pads] + [llength $bot_pads]}]

    # cascode drains up, sources down
    set out0 [expr {$cc_dt + 1.25}]
    for {set j 0} {$j <= $nf_cc} {incr j} {
        set x [lindex $xs_c $j]
        if {$j % 2 == 0} {
            apply $rect $s m1 [expr {$x - 0.115}] $cc_dt [expr {$x + 0.115}] [expr {$out0 + 0.1}]
        } else {
            apply $rect $s m1 [expr {$x - 0.115}] [expr {$dcs1 - 0.1}] [expr {$x + 0.115}] $cc_db
        }
    }

    # cascode gate plate
    set plate_cc [list [expr {$c_llx - 0.2}] [expr {$cc_db - 1.07}] [expr {$c_urx - 0.3}] [expr {$cc_dt + 1.07}]]
    apply $rect $s m2 {*}$plate_cc

    # dcs bus
    apply $rect $s m1 [expr {$x0 - 49.0}] $dcs0 [expr {$x0 + 49.0}] $dcs1
    apply $text $s m1 [expr {$x0 + 40.0}] $dcs0 [expr {$x0 + 41.0}] $dcs1 dcs

    # outcs bar and port
    set ytop [expr {$out0 + 3.26}]
    apply $rect $s m1 $c_llx $out0 $c_urx [expr {$out0 + 1.5}]
    apply $rect $s m2 $c_llx [expr {$out0 + 0.2}] $c_urx $ytop
    apply $rect $s via1 [expr {$c_llx + 0.1}] [expr {$out0 + 0.26}] [expr {$c_urx - 0.1}] [expr {$out0 + 1.41}]
    apply $text $s m2 $c_llx [expr {$ytop - 1.0}] $c_urx $ytop outcs

    # CS ring
    # Left and bottom sides are li only: the CS source plane crosses the bottom in met1.
    set cs_ring [list [expr {$x0 - 52.5}] $y_ring1 [expr {$x0 + 52.5}] [expr {$out0 + 2.5}]]
    apply $ring $s $rect {*}$cs_ring rt

    # gcs feed and port: met2 under met3, via2 between
    set g0 $y_gate0
    set g1 [expr {$cs_dt + 1.07}]
    set g3 $y_gate3
    set gx [expr {$a_llx - 1.6}]
    apply $rect $s m3 0 $g0 [expr {$px1 + 0.5}] $g3
    apply $rect $s m2 0 $g0 $gx $g1
    apply $rect $s via2 0.1 [expr {$g0 + 0.1}] [expr {$gx - 0.1}] [expr {$g1 - 0.1}]
    apply $text $s m2 0 $g0 1.0 $g1 gcs

    # vcas feed and port
    set v0 [expr {$cc_db - 0.7}]
    set v1 [expr {$cc_dt + 0.7}]
    apply $rect $s m2 0 $v0 $c_llx $v1
    apply $rect $s m1 0 $v0 [expr {$c_llx - 0.5}] $v1
    apply $rect $s via1 0.1 [expr {$v0 + 0.1}] [expr {$c_llx - 0.6}] [expr {$v1 - 0.1}]
    apply $text $s m2 0 $v0 1.0 $v1 vcas

    # src band and plane
    apply $rect $s m2 $xa $y_plane $xr $y_band1
    apply $rect $s m1 $xa $y_band0 $xr $y_band1
    apply $rect $s via1 [expr {$xa + 0.1}] [expr {$y_band0 + 0.1}] [expr {$xr - 0.1}] [expr {$y_band1 - 0.1}]
    apply $text $s m1 [expr {$x0 - 0.5}] $y_band0 [expr {$x0 + 0.5}] [expr {$y_band0 + 1.0}] src

    # array ring and its links to the CS ring
    apply $ring $s $rect 1.0 $y_ring0 $xedge [expr {$y_band0 - 0.5}] lrbt
    foreach xl [list [expr {$x0 - 52.4}] [expr {$x0 + 51.4}]] {
        apply $rect $s li $xl [expr {$y_band0 - 0.9}] [expr {$xl + 1.0}] [expr {$y_ring1 + 0.4}]
    }

    # tap row above the switches
    # The switch tops are over 15 um from the ring bottom (latch-up rule).
    set yt [expr {$y_node - 0.65}]
    apply $rect $s psd 1.0 $yt $xedge [expr {$yt + 0.5}]
    apply $rect $s li 1.085 [expr {$yt + 0.085}] [expr {$xedge - 0.085}] [expr {$yt + 0.415}]
    apply $rect $s psc 1.165 [expr {$yt + 0.165}] [expr {$xedge - 0.165}] [expr {$yt + 0.335}]

    # control buses and pins
    set pins {trim0 trim1 trim2 trim3 en}
    set bus_end [expr {$xa + $pitch * ($ncol - 1.5) - 2.9}]
    for {set k 0} {$k < 5} {incr k} {
        set yb [expr {$y_bus + 0.9 * $k}]
        set xp [expr {3.0 + 1.6 * $k}]
        apply $rect $s m1 3.0 $yb $bus_end [expr {$yb + 0.5}]
        apply $rect $s m2 $xp 0 [expr {$xp + 1.0}] [expr {$yb + 0.5}]
        apply $rect $s via1 [expr {$xp + 0.37}] [expr {$yb + 0.12}] [expr {$xp + 0.63}] [expr {$yb + 0.38}]
        apply $text $s m2 $xp 0 [expr {$xp + 1.0}] 1.0 [lindex $pins $k]
    }

    # vss strap, joined to the ring at the centre only
    apply $rect $s m2 11.0 0 $xright $h_vss
    apply $rect $s m1 11.0 0 $xright $h_vss
    apply $rect $s via1 11.1 0.1 [expr {$xright - 0.1}] [expr {$h_vss - 0.1}]
    apply $rect $s m1 [expr {$x0 - 1.0}] [expr {$h_vss - 0.5}] [expr {$x0 + 1.0}] [expr {$y_ring0 + 0.5}]
    apply $text $s m2 [expr {$x0 + 20.0}] 0 [expr {$x0 + 21.0}] 1.0 vss

    # array columns
    set sw_db [expr {$y_switch + 0.44}]
    set sw_dt [expr {$sw_db + $w_sw}]
    for {set k 0} {$k < $ncol} {incr k} {
        set g [lindex $order $k]
        set cx [expr {$xa + $pitch * ($k + 0.5)}]
        set llx [expr {$cx - 2.545}]
        set urx [expr {$cx + 2.545}]
        if {$g eq "dummy"} {
            apply $rect $s m1 [expr {$cx - 5.245}] [expr {$y_res + 0.02}] [expr {$cx + 5.245}] [expr {$y_res + 15.98}]
            apply $rect $s m1 $llx [expr {$sw_db - 0.39}] $urx [expr {$sw_dt + 0.39}]
            if {$k == 0} {
                apply $rect $s m1 1.0 [expr {$y_res + 1.5}] [expr {$cx - 5.0}] [expr {$y_res + 14.5}]
                apply $rect $s m1 1.0 [expr {$sw_db + 3.0}] $llx [expr {$sw_db + 7.0}]
            } else {
                apply $rect $s m1 [expr {$cx + 5.0}] [expr {$y_res + 1.5}] $xedge [expr {$y_res + 14.5}]
                apply $rect $s m1 $urx [expr {$sw_db + 3.0}] $xedge [expr {$sw_db + 7.0}]
            }
            continue
        }

        # src head to the plane
        apply $rect $s via1 [expr {$cx - 5.19}] [expr {$y_res + 0.3}] [expr {$cx - 3.26}] [expr {$y_res + 15.7}]

        # node head to the switch drain
        apply $rect $s m1 [expr {$cx + 3.5}] $y_node [expr {$cx + 5.0}] [expr {$y_res + 0.5}]
        apply $rect $s via1 [expr {$cx + 3.6}] [expr {$y_node + 0.1}] [expr {$cx + 4.9}] [expr {$y_node + 1.1}]
        apply $rect $s m2 [expr {$cx + 2.0}] [expr {$sw_db + 5.26}] [expr {$cx + 5.0}] [expr {$sw_db + 9.81}]
        apply $rect $s m2 [expr {$cx + 3.3}] [expr {$sw_db + 5.26}] [expr {$cx + 5.0}] [expr {$y_node + 1.2}]

        # switch gate straps and tap
        set xf9 [expr {$llx + 0.385 + 0.48 * ($nf_sw - 1)}]
        apply $rect $s m1 [expr {$cx - 3.4}] [expr {$sw_dt + 0.16}] [expr {$xf9 + 0.145}] [expr {$sw_dt + 0.39}]
        apply $rect $s m1 [expr {$cx - 3.4}] [expr {$sw_db - 0.39}] [expr {$xf9 + 0.145}] [expr {$sw_db - 0.16}]
        apply $rect $s m1 [expr {$cx - 3.4}] [expr {$sw_db - 0.94}] [expr {$cx - 2.9}] [expr {$sw_dt + 0.39}]
        apply $rect $s via1 [expr {$cx - 3.28}] [expr {$sw_db - 0.89}] [expr {$cx - 3.02}] [expr {$sw_db - 0.63}]
        set yb [expr {$y_bus + 0.9 * [dict get $bus_index $g]}]
        apply $rect $s m2 [expr {$cx - 3.4}] $yb [expr {$cx - 2.9}] [expr {$sw_db - 0.54}]
        apply $rect $s via1 [expr {$cx - 3.28}] [expr {$yb + 0.12}] [expr {$cx - 3.02}] [expr {$yb + 0.38}]

        # switch drains to the upper bar, sources to the lower bar and down to vss
        for {set j 0} {$j <= $nf_sw} {incr j} {
            set x [expr {$llx + 0.145 + 0.48 * $j}]
            if {$j % 2 == 0} {
                apply $rect $s m1 [expr {$x - 0.16}] [expr {$sw_db + 5.26}] [expr {$x + 0.16}] [expr {$sw_db + 9.81}]
                apply $rect $s via1 [expr {$x - 0.13}] [expr {$sw_db + 5.31}] [expr {$x + 0.13}] [expr {$sw_db + 9.76}]
            } else {
                apply $rect $s m1 [expr {$x - 0.16}] [expr {$sw_db + 0.16}] [expr {$x + 0.16}] [expr {$sw_db + 4.81}]
                apply $rect $s via1 [expr {$x - 0.13}] [expr {$sw_db + 0.21}] [expr {$x + 0.13}] [expr {$sw_db + 4.76}]
            }
        }
        apply $rect $s m2 [expr {$cx - 2.56}] [expr {$sw_db + 5.26}] [expr {$cx + 2.56}] [expr {$sw_db + 9.81}]
        apply $rect $s m2 [expr {$cx - 2.56}] [expr {$h_vss - 1.0}] [expr {$cx + 2.56}] [expr {$sw_db + 4.81}]
    }

    # gate resistance
    # Poly: Rfinger/12 a finger, both ends contacted; each end adds its 0.08 um stub and the
    # spread into the first contact row; the contact rows of both straps, then the cuts of every
    # pad in parallel (mcon, via1, via2) and the li between pads.
    # Metal: each plate as a line fed at its left end under uniform load (R/3), the CS plate
    # with met4 beside met3 over its fed part a; the CS band (met2 and met3 in parallel)
    # from the left edge to the first CS finger.
    set gate [list {w l nf lpc pads rows cuts} {
        lassign $cuts n_mc n_v1 n_v2
        set n_pc [expr {2 * $rows * int(floor(($lpc + 0.17) / 0.34))}]
        set w_li [expr {0.17 + 0.34 * ($rows - 1)}]
        set r_ch [expr {48.2 * $w / $l / 12.0 / $nf}]
        set r_end [expr {(48.2 * 0.08 / $l + 48.2 * 0.195 / 0.48) / 2.0 / $nf}]
        set r_con [expr {152.0 / $n_pc + 9.3 / ($n_mc * $pads) + 4.5 / ($n_v1 * $pads) \
            + 12.8 * 0.24 / $w_li / $pads}]
        if {$n_v2 > 0} {set r_con [expr {$r_con + 3.4 / ($n_v2 * $pads)}]}
        return [list [expr {$r_ch + $r_end + $r_con}] $n_pc]
    }]
    set cuts_cs [list [expr {int(floor(($h_pad - 0.12 + 0.19) / 0.36))}] \
        [expr {int(floor(($h_pad - 0.06 - 0.11 + 0.17) / 0.32))}] \
        [expr {int(floor(($h_pad - 0.07 - 0.08 + 0.2) / 0.4))}]]
    lassign [apply $gate $w_cs $l_ch [expr {2 * $nf_half}] [expr {$cs_x2 - $cs_x1 - 0.16}] $cs_pads \
        $n_row $cuts_cs] r_cs n_cs
    lassign [apply $gate $w_cc $l_ch $nf_cc [expr {$cc_w - 0.6}] $cc_pads 3 {2 2 0}] r_cc n_cc
    set w_m3 [expr {[lindex $plate_cs 3] - [lindex $plate_cs 1]}]
    set w_m4 [expr {$m4_y2 - $m4_y1}]
    set rest [expr {(1.0 - ($m4_x2 - $a_llx) / ($b_urx - $a_llx)) ** 3}]
    set p_cs [expr {0.047 * ($b_urx - $a_llx) * ((1.0 - $rest) / 3.0 / ($w_m3 + $w_m4) + $rest / 3.0 / $w_m3)}]
    set p_cc [expr {0.125 * ([lindex $plate_cc 2] - [lindex $plate_cc 0]) / ($w_cc + 2.14) / 3.0}]
    set r_gcs [expr {$a_llx / (($g1 - $g0) / 0.125 + ($g3 - $g0) / 0.047)}]
    set r_vcas [expr {0.0625 * $c_llx / ($v1 - $v0)}]

    # src strap
    # From the CS source centroid along the band and plane (met1 and met2 in parallel),
    # plus the parts every unit shares alike: CS source risers, plane down to the head, head vias.
    set g_band [expr {($y_band1 - $y_plane) / 0.125 + ($y_band1 - $y_band0) / 0.125}]
    set r_riser [expr {0.125 * ($cs_db - $src_top) / $w_cross / $nf_half}]
    set r_down [expr {0.125 * ($y_band0 - $y_res - 8.0) / $pitch}]
    set n_head [expr {int(floor((1.93 - 0.11 + 0.17) / 0.32)) * int(floor((15.4 - 0.11 + 0.17) / 0.32))}]
    set r_common [expr {$r_riser + $r_down + 4.5 / $n_head}]
    set r_max 0.0
    set r_min 1e9
    for {set k 1} {$k < $ncol - 1} {incr k} {
        set cx [expr {$xa + $pitch * ($k + 0.5)}]
        set r [expr {$r_common + abs($cx - 4.22 - $x0) / $g_band}]
        set r_max [expr {max($r_max, $r)}]
        set r_min [expr {min($r_min, $r)}]
    }

    # head contacts: one row of cuts along the 16 um head, as the generator draws it
    set head [expr {int(floor((16.0 - 0.16 + 0.17) / 0.34))}]

    # report
    select top cell
    set bb [select bbox]
    select clear
    puts [format "bbox_um = %.3f %.3f %.3f %.3f" {*}[lmap v $bb {expr {$v / double($s)}}]]
    puts [format "gate_resistance_cs_ohm = %.3f" $r_cs]
    puts [format "gate_resistance_cascode_ohm = %.3f" $r_cc]
    puts [format "gate_metal_cs_ohm = %.3f" $p_cs]
    puts [format "gate_metal_cascode_ohm = %.3f" $p_cc]
    puts [format "gate_network_cs_ohm = %.3f" [expr {$r_cs + $p_cs}]]
    puts [format "gate_network_cascode_ohm = %.3f" [expr {$r_cc + $p_cc}]]
    puts "gate_contacts_cs = $n_cs"
    puts "gate_contacts_cascode = $n_cc"
    puts [format "gcs_feed_ohm = %.3f" $r_gcs]
    puts [format "gate_path_cs_ohm = %.3f" [expr {$r_gcs + $r_cs + $p_cs}]]
    puts "gate_cuts_cs_pad = $cuts_cs"
    puts [format "vcas_feed_ohm = %.3f" $r_vcas]
    puts [format "src_strap_ohm_max = %.3f" $r_max]
    puts [format "src_strap_ohm_min = %.3f" $r_min]
    puts "head_contacts_unit = $head"
    puts [format "gcs_band_y1_um = %.3f" $g0]
    puts [format "gcs_band_y2_um = %.3f" $g3]
    puts [format "gate_plate_x1_um = %.3f" $px1]
    puts [format "array_x1_um = %.3f" [expr {$xa + $pitch}]]
    puts [format "array_x2_um = %.3f" [expr {$xr - $pitch}]]
    puts [format "array_centre_x_um = %.3f" $x0]
    puts [format "vss_strap_height_um = %.3f" $h_vss]
    puts "unit_count = [expr {$ncol - 2}]"
    puts "cs_fingers = [expr {2 * $nf_half}] x $w_cs um"
    puts "cascode_fingers = $nf_cc x $w_cc um"
    puts "switch_fingers = $nf_sw x $w_sw um"

    snap $savesnap
    units {*}$saveunits
}
