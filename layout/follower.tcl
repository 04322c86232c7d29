# Source follower cell

# C_F, R_G, three native followers, and the opposite output's sink with its C_X and R_X;
# microns from the lower-left corner; every port is met2 on the cell's edge
proc follower_draw {cell} {
    set saveunits [units]
    set savesnap [snap]
    units internal
    snap internal

    # Paint helpers
    set rect {{layer x0 y0 x1 y1} {
        box values [expr {round($x0 * 200)}] [expr {round($y0 * 200)}] \
            [expr {round($x1 * 200)}] [expr {round($y1 * 200)}]
        paint $layer
    }}
    set pin {{name layer x0 y0 x1 y1} {
        box values [expr {round($x0 * 200)}] [expr {round($y0 * 200)}] \
            [expr {round($x1 * 200)}] [expr {round($y1 * 200)}]
        label $name center $layer
        port make
    }}
    set place {{x0 y0} {
        box values [expr {round($x0 * 200)}] [expr {round($y0 * 200)}] \
            [expr {round($x0 * 200)}] [expr {round($y0 * 200)}]
    }}

    # high_po in five series segments about (x, y): the generator's segments sit at
    # -2.34 + 1.17 i, its end pads at +-(8.195 .. 10.3); the first link on the side given
    set serpentine {{name x y w l n first} {
        upvar 1 place place rect rect
        apply $place [expr {$x - 3.25}] [expr {$y - 10.895}]
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name \
            w $w l $l nx $n guard 1 full_metal 1
        set top [list [expr {$y + 8.195}] [expr {$y + 10.3}]]
        set bottom [list [expr {$y - 10.3}] [expr {$y - 8.195}]]
        set sides [expr {$first eq "top" ? [list $top $bottom] : [list $bottom $top]}]
        for {set i 0} {$i < $n - 1} {incr i} {
            lassign [lindex $sides [expr {$i % 2}]] y0 y1
            set xa [expr {$x - 2.34 + 1.17 * $i - 0.295}]
            set xb [expr {$x - 2.34 + 1.17 * ($i + 1) + 0.295}]
            apply $rect metal1 $xa $y0 $xb $y1
        }
        concat $top $bottom
    }}

    # New cell
    if {[lsearch [cellname list allcells] $cell] >= 0} {
        error "follower_draw: cell $cell exists already"
    }
    cellname create $cell
    load $cell
    box values 0 0 0 0
    select clear

    # Rows: C_F's 30 um and its feed's via stack, then C_X above
    # The in and vdd ports keep the lower row's top edge, where the core meets them.
    set cap_height 30.0
    set row_top 31.6
    set height 52.8

    # Followers, rings overlapped
    # The shared ring strip is 0.39 um wide (pitch 7.76, not 7.66): the native implant stops
    # 0.185 um short of any ring, and its spacing rule wants 0.7 um between the pieces.
    # Generator geometry: strips at -3.16 + 0.79 k, gate pads at +-(5.16 .. 5.39).
    set follower_w 10
    set follower_l 0.5
    set follower_nf 8
    set follower_x0 0.6
    set follower_pitch 7.76
    set follower_count 3
    set yf [expr {$cap_height - 0.5 - 5.965}]
    for {set i 0} {$i < $follower_count} {incr i} {
        set xc [expr {$follower_x0 + 3.83 + $follower_pitch * $i}]
        lappend follower_xc $xc
        apply $place [expr {$xc - 3.83}] [expr {$yf - 5.965}]
        magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt XMSF[expr {$i + 1}] \
            w $follower_w l $follower_l nf $follower_nf topc 1 botc 1 full_metal 1 guard 1
    }
    set follower_x1 [expr {$follower_x0 + $follower_count * $follower_pitch}]
    set band_x1 [expr {$follower_x1 + 0.06}]
    set bar_x0 [expr {$follower_x1 - 0.39}]
    set bar_x1 [expr {$follower_x1 + 0.21}]

    # Follower drains to vdd, sources to out
    foreach xc $follower_xc {
        for {set k 0} {$k <= $follower_nf} {incr k} {
            set xs [expr {$xc - 3.16 + 0.79 * $k}]
            apply $rect metal1 [expr {$xs - 0.16}] [expr {$yf - 5.0}] [expr {$xs + 0.16}] [expr {$yf + 5.0}]
            if {$k % 2} {
                apply $rect via1 [expr {$xs - 0.16}] [expr {$yf + 0.3}] [expr {$xs + 0.16}] [expr {$yf + 4.8}]
            } else {
                apply $rect via1 [expr {$xs - 0.16}] [expr {$yf - 4.8}] [expr {$xs + 0.16}] [expr {$yf - 0.3}]
            }
        }
    }
    apply $rect metal2 0.45 [expr {$yf + 0.15}] $band_x1 $row_top
    apply $rect metal2 0.0 [expr {$yf - 4.9}] $band_x1 [expr {$yf - 0.15}]

    # Follower gate bars, joined at the right end
    set gate_left [expr {[lindex $follower_xc 0] - 2.995}]
    apply $rect metal1 $gate_left [expr {$yf + 5.16}] $bar_x1 [expr {$yf + 5.75}]
    apply $rect metal1 $gate_left [expr {$yf - 5.75}] $bar_x1 [expr {$yf - 5.16}]
    apply $rect metal1 $bar_x0 [expr {$yf - 5.75}] $bar_x1 [expr {$yf + 5.75}]

    # Sink of the opposite output, under the followers
    # Generator geometry: strips at -7.2 + 0.48 k, gate pads of even fingers at -(0.66 .. 0.89),
    # of odd fingers at +(0.66 .. 0.89), ring to +-7.855 by +-1.37.
    # Magic places the device by a box of +-7.77 by +-1.285, not by its GDS outline.
    set sink_w 1
    set sink_l 0.15
    set sink_nf 30
    set xs0 14.8
    set ys0 2.6
    apply $place [expr {$xs0 - 7.77}] [expr {$ys0 - 1.285}]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 XMSK \
        w $sink_w l $sink_l nf $sink_nf topc 1 botc 1 full_metal 1 guard 1
    set strip_x1 [expr {$xs0 + 7.2 + 0.13}]
    for {set k 0} {$k <= $sink_nf} {incr k} {
        set xs [expr {$xs0 - 7.2 + 0.48 * $k}]
        if {$k % 2} {
            apply $rect via1 [expr {$xs - 0.13}] [expr {$ys0 + 0.15}] [expr {$xs + 0.13}] [expr {$ys0 + 0.48}]
        } else {
            apply $rect via1 [expr {$xs - 0.13}] [expr {$ys0 - 0.48}] [expr {$xs + 0.13}] [expr {$ys0 - 0.15}]
        }
    }

    # Sink drain band to the xout strip, source band down to the vss edge
    # The source band joins the core's wide vss riser, so everything else keeps 0.28 um from
    # it; xout keeps 0.5 um from the wide out and vss risers in every metal the core uses.
    set xout_x0 4.6
    set xout_x1 6.6
    set vss_x0 7.1
    apply $rect metal2 $xout_x0 [expr {$ys0 + 0.15}] $strip_x1 [expr {$ys0 + 1.8}]
    apply $rect metal2 $xout_x0 0.0 $xout_x1 [expr {$ys0 + 1.8}]
    apply $rect metal2 $vss_x0 0.0 [expr {$strip_x1 + 0.09}] [expr {$ys0 - 0.15}]

    # Out strip, from the followers' sources to the bottom edge
    apply $rect metal2 0.0 0.0 4.1 [expr {$yf - 0.15}]

    # Sink gate bars, joined at the right end
    set sink_gate_left [expr {$xs0 - 6.96 - 0.145}]
    set join_x0 [expr {$xs0 + 7.5}]
    set join_x1 [expr {$xs0 + 8.1}]
    # The bars reach past the pads, over the ring's li, to carry the fingers' current.
    apply $rect metal1 $sink_gate_left [expr {$ys0 + 0.66}] $join_x1 [expr {$ys0 + 1.1}]
    apply $rect metal1 $sink_gate_left [expr {$ys0 - 1.0}] $join_x1 [expr {$ys0 - 0.66}]
    apply $rect metal1 $join_x0 [expr {$ys0 - 1.0}] $join_x1 [expr {$ys0 + 1.2}]

    # Gate join up to met3: via1, a met2 pad, via2 onto the gx run
    set gx_y0 [expr {$ys0 + 0.2}]
    set gx_y1 [expr {$ys0 + 1.2}]
    apply $rect via1 $join_x0 [expr {$gx_y0 + 0.05}] $join_x1 [expr {$gx_y1 - 0.05}]
    apply $rect metal2 $join_x0 $gx_y0 [expr {$join_x1 + 1.6}] $gx_y1
    apply $rect via2 [expr {$join_x1 + 0.2}] [expr {$gx_y0 + 0.1}] [expr {$join_x1 + 1.4}] [expr {$gx_y1 - 0.1}]

    # Substrate ties: sink ring to the source band
    apply $rect locali [expr {$xs0 - 6.0}] [expr {$ys0 - 1.42}] [expr {$xs0 + 6.0}] [expr {$ys0 - 1.15}]
    apply $rect viali [expr {$xs0 - 5.9}] [expr {$ys0 - 1.37}] [expr {$xs0 + 5.9}] [expr {$ys0 - 1.2}]
    apply $rect metal1 [expr {$xs0 - 6.0}] [expr {$ys0 - 1.44}] [expr {$xs0 + 6.0}] [expr {$ys0 - 1.15}]
    apply $rect via1 [expr {$xs0 - 5.9}] [expr {$ys0 - 1.44}] [expr {$xs0 + 5.9}] [expr {$ys0 - 1.15}]

    # R_X beside the followers: five series segments, as R_G
    # Its top sits under the followers' gate run to R_G; its ends are vbsf at the bottom left
    # and gx at the top right, beside the gx riser.
    set res_w 0.69
    set res_l 16.5
    set res_n 5
    set xrx [expr {$follower_x1 + 4.86}]
    set yrx 17.6
    lassign [apply $serpentine XRX $xrx $yrx $res_w $res_l $res_n top] \
        xpad_top0 xpad_top1 xpad_bot0 xpad_bot1

    # R_X end to vbsf
    set xb0 [expr {$xrx - 2.34}]
    apply $rect via1 [expr {$xb0 - 0.24}] [expr {$xpad_bot0 + 0.2}] [expr {$xb0 + 0.24}] [expr {$xpad_bot1 - 0.2}]
    apply $rect metal2 [expr {$xb0 - 0.6}] 0.0 [expr {$xb0 + 0.6}] [expr {$xpad_bot1 - 0.1}]

    # gx: the riser in met3 from the sink's gate run up to C_X's bottom plate, R_X's end on it
    set rise_x0 [expr {$xrx + 3.76}]
    set rise_x1 [expr {$rise_x0 + 1.2}]
    set cx_x0 [expr {$rise_x0 - 0.2}]
    set cx_y0 [expr {$row_top + 0.4}]
    apply $rect metal3 [expr {$join_x1 + 0.1}] $gx_y0 $rise_x1 $gx_y1
    apply $rect metal3 $rise_x0 $gx_y0 $rise_x1 [expr {$cx_y0 + 0.6}]
    set xt4 [expr {$xrx + 2.34}]
    apply $rect via1 [expr {$xt4 - 0.24}] [expr {$xpad_top0 + 0.3}] [expr {$xt4 + 0.24}] [expr {$xpad_top1 - 0.3}]
    apply $rect metal2 [expr {$xt4 - 0.3}] [expr {$xpad_top0 + 0.2}] $rise_x1 [expr {$xpad_top1 - 0.2}]
    apply $rect via2 [expr {$rise_x0 + 0.1}] [expr {$xpad_top0 + 0.3}] [expr {$rise_x1 - 0.1}] [expr {$xpad_top1 - 0.3}]
    box values [expr {round($rise_x0 * 200)}] [expr {round(($yrx - 2.0) * 200)}] \
        [expr {round($rise_x1 * 200)}] [expr {round(($yrx + 2.0) * 200)}]
    label gx center metal3

    # R_G and C_F places, right of the gx riser
    set xr [expr {$rise_x1 + 0.5 + 3.25}]
    set yr 18.7
    set cap_y0 0.3
    set cap_x0 [expr {$xr + 4.1}]
    set cap_x1 [expr {$cap_x0 + 29.96}]
    set width [expr {$cap_x1 + 29.46}]

    # R_G in five series segments, as R_X
    lassign [apply $serpentine XRG $xr $yr $res_w $res_l $res_n bottom] \
        pad_top0 pad_top1 pad_bot0 pad_bot1

    # R_G end to vgsf
    set xv [expr {$xr + 2.34}]
    apply $rect via1 [expr {$xv - 0.24}] [expr {$pad_bot0 + 0.2}] [expr {$xv + 0.24}] [expr {$pad_bot1 - 0.2}]
    apply $rect metal2 [expr {$xv - 0.6}] 0.0 [expr {$xv + 0.6}] [expr {$pad_bot1 - 0.1}]

    # Gate node: follower bars to R_G, then met2 to C_F's bottom plate
    set xg [expr {$xr - 2.34}]
    apply $rect metal1 $bar_x1 [expr {$yf + 5.16}] [expr {$xg + 0.295}] $pad_top1
    apply $rect via1 [expr {$xg - 0.24}] [expr {$pad_top0 + 0.3}] [expr {$xg + 0.24}] [expr {$pad_top1 - 0.1}]
    apply $rect metal2 [expr {$xg - 0.3}] [expr {$pad_top0 + 0.2}] [expr {$cap_x0 + 1.4}] [expr {$pad_top1 - 0.1}]

    # Ring ties: follower ring to the sink ring, to R_X's ring and on to R_G's
    apply $rect locali [expr {$xs0 - 0.3}] [expr {$ys0 + 1.3}] [expr {$xs0 + 0.3}] [expr {$yf - 5.93}]
    apply $rect locali [expr {$follower_x1 - 0.15}] 20.0 [expr {$xrx - 3.2}] 20.5
    apply $rect locali [expr {$xrx + 3.2}] 20.0 [expr {$xr - 3.2}] 20.5

    # C_F: two 27.3 um MIM units, the left one mirrored so its plate contact strip faces R_G
    set cap_w 27.3
    set cap_l 27.3
    foreach {name x0 flip} [list XCF1 $cap_x0 1 XCF2 $cap_x1 0] {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $cap_w l $cap_l nx 1 ny 1
        select cell $name
        if {$flip} {sideways}
        select cell $name
        set bb [box values]
        move e [expr {round($x0 * 200) - [lindex $bb 0]}]
        move n [expr {round($cap_y0 * 200) - [lindex $bb 1]}]
        select cell $name
        select clear
    }
    set cap_top [expr {$cap_y0 + 27.7}]

    # Bottom plates joined in met3, top plates in met4
    apply $rect metal3 [expr {$cap_x0 + 29.0}] $cap_y0 [expr {$cap_x1 + 0.14}] $cap_top
    apply $rect metal4 [expr {$cap_x0 + 28.6}] 10.0 [expr {$cap_x1 + 0.54}] 20.0

    # C_X: one 20 um MIM unit over R_X and R_G, mirrored so its plate contact strip sits on
    # the gx riser; its top plate joins C_F's left unit through a met4 bridge
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCX w 20 l 20 nx 1 ny 1
    select cell XCX
    sideways
    select cell XCX
    set bb [box values]
    move e [expr {round($cx_x0 * 200) - [lindex $bb 0]}]
    move n [expr {round($cx_y0 * 200) - [lindex $bb 1]}]
    select clear
    set cx_plate_x0 [expr {$cx_x0 + 1.855}]
    set cx_plate_x1 [expr {$cx_x0 + 21.465}]
    set bridge_x0 [expr {max($cx_plate_x0, $cap_x0 + 1.855) + 0.4}]
    set bridge_x1 [expr {$cx_plate_x1 - 0.4}]
    if {$bridge_x1 - $bridge_x0 < 5.0} { error "follower_draw: C_X's top plate misses C_F's" }
    apply $rect metal4 $bridge_x0 [expr {$cap_y0 + 27.0}] $bridge_x1 [expr {$cx_y0 + 0.7}]

    # Gate node up to the bottom plate strip
    apply $rect metal2 [expr {$cap_x0 + 0.4}] 15.0 [expr {$cap_x0 + 1.4}] [expr {$pad_top1 - 0.1}]
    apply $rect via2 [expr {$cap_x0 + 0.5}] 15.2 [expr {$cap_x0 + 1.3}] [expr {$cap_top - 0.4}]

    # Top plate to in: met4 stub, met3 island, met2 port on the right edge
    # The island keeps 1.25 um from the bottom plate and the capacitor layer; via2 and via3
    # are stacked on it in arrays of 4 x 4 cuts.
    set xi [expr {$cap_x1 + 25.54}]
    set iy0 [expr {$cap_top + 1.25}]
    set iy1 [expr {$iy0 + 1.8}]
    apply $rect metal4 $xi [expr {$cap_top - 1.0}] [expr {$xi + 1.8}] $iy1
    apply $rect metal3 $xi $iy0 [expr {$xi + 1.8}] $iy1
    apply $rect via3 [expr {$xi + 0.1}] [expr {$iy0 + 0.1}] [expr {$xi + 1.7}] [expr {$iy1 - 0.1}]
    apply $rect via2 [expr {$xi + 0.1}] [expr {$iy0 + 0.1}] [expr {$xi + 1.7}] [expr {$iy1 - 0.1}]
    apply $rect metal2 $xi $cap_top $width $row_top

    # Ports and the gate label
    apply $pin vdd metal2 0.45 [expr {$row_top - 1.0}] $band_x1 $row_top
    apply $pin in metal2 [expr {$width - 1.0}] $cap_top $width $row_top
    apply $pin out metal2 0.0 0.0 4.1 1.0
    apply $pin xout metal2 $xout_x0 0.0 $xout_x1 1.0
    apply $pin vss metal2 $vss_x0 0.0 $strip_x1 1.0
    apply $pin vbsf metal2 [expr {$xb0 - 0.6}] 0.0 [expr {$xb0 + 0.6}] 1.0
    apply $pin vgsf metal2 [expr {$xv - 0.6}] 0.0 [expr {$xv + 0.6}] 1.0
    box values [expr {round(($xg + 1.0) * 200)}] [expr {round(($pad_top0 + 0.4) * 200)}] \
        [expr {round(($xg + 2.0) * 200)}] [expr {round(($pad_top1 - 0.2) * 200)}]
    label g center metal2

    property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"

    # Gate resistance of the followers
    # Each finger has one poly contact at each end: the distributed poly gives R_sq W / (12 L),
    # each end adds its contact and the poly from contact to gate edge (0.19 um of 0.5 um poly).
    set rsq 48.2
    set rcon 152.0
    set r_head [expr {$rsq * 0.19 / $follower_l}]
    set r_finger [expr {$rsq * $follower_w / (12.0 * $follower_l) + ($rcon + $r_head) / 2.0}]
    set r_gate [expr {$r_finger / ($follower_count * $follower_nf)}]

    # C_F feed: the port's met2 to the via stack, 16 cuts each of via2 and via3, the met4
    # stub, then the top plates: the near one fed at its edge (R/3), the far one across the
    # near one and the join; two units in parallel take a quarter of their sum.
    set cuts [expr {int(floor((1.6 - 0.08 + 0.2) / 0.4)) ** 2}]
    set cuts3 [expr {int(floor((1.6 - 0.12 + 0.2) / 0.4)) ** 2}]
    if {$cuts < 9 || $cuts3 < 9} { error "follower_draw: C_F feed under 3 x 3 cuts" }
    set r_met2 [expr {0.125 * ($width - $xi - 0.9) / ($row_top - $cap_top)}]
    set r_cuts [expr {3.41 / $cuts + 3.41 / $cuts3}]
    set r_stub [expr {0.047 * ($iy1 - $cap_top + 1.0) / 1.8}]
    set r_near [expr {0.047 / 3.0}]
    set r_far [expr {0.047 + 0.047 * 2.0 / 10.0 + 0.047 / 3.0}]
    set r_feed [expr {$r_met2 + $r_cuts + $r_stub + ($r_near + $r_far) / 4.0}]

    # C_X feed: the C_F feed to the near unit's edge, across both top plates and their join,
    # the bridge, then C_X's plate fed at one edge (R/3)
    set r_bridge [expr {0.047 * ($cx_y0 + 0.7 - $cap_y0 - 27.0) / ($bridge_x1 - $bridge_x0)}]
    set r_plates [expr {0.047 + 0.047 * 2.0 / 10.0 + 0.047}]
    set r_cx_feed [expr {$r_met2 + $r_cuts + $r_stub + $r_plates + $r_bridge + 0.047 / 3.0}]

    # Sink's gate: the riser and run in met3, via2 and via1 cuts, the bars (each fed from one
    # end under uniform load, R/3, the two in parallel), then each finger's poly from its one
    # contact: R_sq W / (3 L), the contact and the poly from contact to gate edge
    set r_riser [expr {0.047 * ($cx_y0 - $ys0) / ($rise_x1 - $rise_x0)}]
    set r_run [expr {0.047 * ($rise_x0 - $join_x1) / ($gx_y1 - $gx_y0)}]
    set via2_cuts [expr {int(floor((1.2 - 0.08 + 0.2) / 0.4)) * int(floor((0.8 - 0.08 + 0.2) / 0.4))}]
    set via1_cuts [expr {int(floor((($join_x1 - $join_x0) - 0.11 + 0.17) / 0.32)) * int(floor((0.9 - 0.11 + 0.17) / 0.32))}]
    set r_cuts_gx [expr {3.41 / $via2_cuts + 4.5 / $via1_cuts}]
    set bar_length [expr {$join_x0 - $sink_gate_left}]
    set r_bars [expr {1.0 / (1.0 / (0.125 * $bar_length / 0.44 / 3.0) + 1.0 / (0.125 * $bar_length / 0.34 / 3.0))}]
    set r_sink_finger [expr {$rsq * $sink_w / (3.0 * $sink_l) + $rcon + $rsq * 0.19 / $sink_l}]
    set r_sink_gate [expr {$r_riser + $r_run + $r_cuts_gx + $r_bars + $r_sink_finger / $sink_nf}]

    # Figures
    set in_wire [expr {($iy1 - ($cap_top - 1.0)) + ($width - $xi - 0.9)}]
    puts "follower_width_um = [format %.2f $width]"
    puts "follower_height_um = [format %.2f $height]"
    puts "follower_area_um2 = [format %.1f [expr {$width * $height}]]"
    puts "gate_resistance_follower_ohm = [format %.2f $r_gate]"
    puts "follower_total_w_um = [expr {$follower_count * $follower_w * $follower_nf}]"
    puts "sink_total_w_um = [expr {$sink_w * $sink_nf}]"
    puts "rg_length_um = [expr {$res_l * $res_n}]"
    puts "rx_length_um = [expr {$res_l * $res_n}]"
    puts "cf_units = 2"
    puts "in_wire_um = [format %.2f $in_wire]"
    puts "cf_feed_cuts = $cuts"
    puts "cf_feed_ohm = [format %.3f $r_feed]"
    puts "cx_feed_ohm = [format %.3f $r_cx_feed]"
    puts "gate_resistance_sink_ohm = [format %.2f $r_sink_gate]"

    select clear
    box values 0 0 0 0
    snap $savesnap
    units {*}$saveunits
}
