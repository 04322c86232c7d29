# CG stage, coupling and load resistor cells

namespace eval cg_stage {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # Kit figures for the printed estimates
    variable poly_sheet 48.2
    variable poly_contact 152.0
    variable high_poly_sheet 319.8
    variable high_poly_head 194.82

    variable via1_ohm 4.5
    variable via2_ohm 3.41

    # Substrate ring offset from the cell edge
    variable ring_inset 0.13
}

# Drawing helpers

proc cg_stage::micron {value} {
    return [format %.3fum [* 0.005 [round [/ $value 0.005]]]]
}

proc cg_stage::rectangle {layer x1 y1 x2 y2} {
    box values [micron $x1] [micron $y1] [micron $x2] [micron $y2]
    paint $layer
}

proc cg_stage::port_rectangle {name layer x1 y1 x2 y2} {
    rectangle $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Place a kit device with its lower left corner at (x, y); returns its bbox in um
proc cg_stage::place {device instance x y args} {
    box values [micron $x] [micron $y] [micron $x] [micron $y]
    magic::gencell sky130::$device $instance {*}$args
    select cell $instance
    move to [micron $x] [micron $y]
    select cell $instance
    set bbox {}
    foreach value [box values] {
        lappend bbox [* 0.005 $value]
    }
    select clear
    return $bbox
}

# Cuts on a contact row of the given length: the cut rule is 0.17 squares at 0.17 spacing
proc cg_stage::cuts {length} {
    return [int [floor [/ [+ $length 0.17 0.0001] 0.34]]]
}

# Via1 area on met1 and met2; the area must be at least 0.26 um on each side
proc cg_stage::via1_area {x1 y1 x2 y2} {
    rectangle metal1 $x1 $y1 $x2 $y2
    rectangle metal2 $x1 $y1 $x2 $y2
    rectangle via1 $x1 $y1 $x2 $y2
}

# Substrate ring on vss: p+ tap, contacts, li and met1 inside the given box
# The p+ implant reaches 0.125 past the tap, so the tap keeps 0.13 off the box edge.
proc cg_stage::substrate_ring {x1 y1 x2 y2} {
    variable ring_inset
    set x1 [+ $x1 $ring_inset]
    set y1 [+ $y1 $ring_inset]
    set x2 [- $x2 $ring_inset]
    set y2 [- $y2 $ring_inset]
    set width 0.6
    set sides [list \
        [list $x1 $y1 $x2 [+ $y1 $width]] \
        [list $x1 [- $y2 $width] $x2 $y2] \
        [list $x1 $y1 [+ $x1 $width] $y2] \
        [list [- $x2 $width] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        rectangle psd $a $b $c $d
    }
    foreach side $sides {
        lassign $side a b c d
        rectangle locali [+ $a 0.13] [+ $b 0.13] [- $c 0.13] [- $d 0.13]
        rectangle metal1 [+ $a 0.1] [+ $b 0.1] [- $c 0.1] [- $d 0.1]
    }
    foreach side $sides {
        lassign $side a b c d
        rectangle psc [+ $a 0.215] [+ $b 0.215] [- $c 0.215] [- $d 0.215]
        rectangle mcon [+ $a 0.215] [+ $b 0.215] [- $c 0.215] [- $d 0.215]
    }
}

# The session's units and snap come back at the end of each cell
proc cg_stage::begin_cell {cell} {
    variable saved_cell [cellname list window]
    variable saved_units [units]
    variable saved_snap [snap]
    units internal
    snap internal
    cellname create $cell
    load $cell
    tech unlock *
}

proc cg_stage::end_cell {} {
    variable saved_cell
    variable saved_units
    variable saved_snap
    select clear
    box values 0 0 0 0
    if {$saved_cell ne "(UNNAMED)" && $saved_cell ne ""} {
        load $saved_cell
    }
    snap $saved_snap
    units {*}$saved_units
}

# One row of 5 um lvt fingers at (x, y), its gate contacted at both ends
# The kit's cell for L = 0.15 has a 0.48 um finger pitch, the first finger at 0.385 and its
# diffusion from 0.44 to 0.44 + w over the pad edge. It contacts the even fingers at the bottom
# and the odd ones at the top; a poly bar at each end joins every finger, and a cut on each
# finger that the cell left open makes every finger contacted at both ends. Met1 straps cover
# both bars and reach a met1 link on the given side, which joins them beside the end strip.
# Returns the row's geometry and its count of gate cuts.
proc cg_stage::finger_row {instance x y nf link_side} {
    set finger_width 5.0
    set length 0.15
    set pitch 0.48
    set first_finger 0.385
    set first_strip 0.145
    set diffusion_top [+ 0.44 $finger_width]

    set mos [place sky130_fd_pr__nfet_01v8_lvt $instance $x $y \
        w $finger_width l $length nf $nf guard 0 topc 1 botc 1 full_metal 1 \
        viadrn +60 viasrc -30]
    set expected_width [+ 0.77 [* [- $nf 1] $pitch]]
    if {abs([- [lindex $mos 2] [lindex $mos 0] $expected_width]) > 0.001} {
        error "cg_stage: $instance cell is [- [lindex $mos 2] [lindex $mos 0]] um wide, not $expected_width"
    }
    set last_finger [+ $x $first_finger [* [- $nf 1] $pitch]]
    set strip_first [+ $x $first_strip]
    set strip_last [+ $x $first_strip [* $nf $pitch]]

    # link beside the end strip
    set strap_left [+ $x [- $first_finger 0.165]]
    set strap_right [+ $last_finger 0.165]
    if {$link_side eq "right"} {
        set link_left [+ $strip_last 0.345]
        set link_right [+ $link_left 0.5]
        set metal_left [+ $strap_left 0.02]
        set metal_right $link_right
    } else {
        set link_right [- $strip_first 0.345]
        set link_left [- $link_right 0.5]
        set metal_left $link_left
        set metal_right [- $strap_right 0.02]
    }
    set bottom_low [- $y 0.8]
    set top_high [+ $y $diffusion_top 1.26]

    # bars, cuts and straps at both ends
    set gate_cuts $nf
    foreach {end poly_low open_parity} [list bottom 0.0 1 top [+ $diffusion_top 0.11] 0] {
        set poly_y1 [+ $y $poly_low]
        set poly_y2 [+ $poly_y1 0.33]
        set cut_y1 [+ $poly_y1 0.08]
        set cut_y2 [+ $poly_y1 0.25]
        rectangle poly $strap_left $poly_y1 $strap_right $poly_y2
        rectangle locali $strap_left $cut_y1 $strap_right $cut_y2
        for {set i 0} {$i < $nf} {incr i} {
            if {$i % 2 != $open_parity} continue
            set cx [+ $x $first_finger [* $i $pitch]]
            rectangle pc [- $cx 0.085] $cut_y1 [+ $cx 0.085] $cut_y2
            rectangle mcon [- $cx 0.085] $cut_y1 [+ $cx 0.085] $cut_y2
            incr gate_cuts
        }
        if {$end eq "bottom"} {
            rectangle metal1 $metal_left $bottom_low $metal_right [+ $cut_y2 0.03]
        } else {
            set top_low [- $cut_y1 0.03]
            rectangle metal1 $metal_left $top_low $metal_right $top_high
        }
    }
    rectangle metal1 $link_left $bottom_low $link_right $top_high

    # gate resistance: a finger contacted at both ends counts a twelfth of its poly, the
    # fingers and the cuts of both straps in parallel
    variable poly_sheet
    variable poly_contact
    set finger_ohm [* $poly_sheet [/ $finger_width $length]]
    set gate_ohm [+ [/ [/ $finger_ohm 12.0] $nf] [/ $poly_contact $gate_cuts]]

    return [dict create nf $nf finger_width $finger_width pitch $pitch \
        strip_first $strip_first strip_last $strip_last \
        strap_left $strap_left strap_right $strap_right \
        link_left $link_left link_right $link_right \
        bottom_low $bottom_low top_low $top_low top_high $top_high \
        gate_cuts $gate_cuts gate_ohm $gate_ohm]
}

# Strips of a row onto their met2 buses
# The cell puts a strip between every two fingers. The outer strips and every second one (the
# cell's drains) take the lower bus, the others the upper one. Met1 covers the lower 60 % of a
# lower strip and the upper 30 % of an upper strip only, so that the two sets face each other
# in li alone: the extracted drain to source wiring is half of what full strips give, for about
# 0.5 ohm of li.
proc cg_stage::strips {row lower_y1 lower_y2 upper_y1 upper_y2} {
    set nf [dict get $row nf]
    for {set j 0} {$j <= $nf} {incr j} {
        set sx [+ [dict get $row strip_first] [* $j [dict get $row pitch]]]
        if {$j % 2 == 0} {
            set y1 $lower_y1
            set y2 $lower_y2
        } else {
            set y1 $upper_y1
            set y2 $upper_y2
        }
        rectangle metal1 [- $sx 0.145] [+ $y1 0.05] [+ $sx 0.145] [- $y2 0.05]
        rectangle via1 [- $sx 0.13] [+ $y1 0.1] [+ $sx 0.13] [- $y2 0.1]
    }
}

# Via2 area on met2 and met3 with its cut count on each side
# The kit's output rules square a via2 area into 0.2 um cuts at 0.2 spacing, 0.04 inside.
proc cg_stage::via2_area {x1 y1 x2 y2} {
    rectangle metal2 $x1 $y1 $x2 $y2
    rectangle metal3 $x1 $y1 $x2 $y2
    rectangle via2 [+ $x1 0.05] [+ $y1 0.05] [- $x2 0.05] [- $y2 0.05]
    set nx [int [floor [/ [+ [- $x2 $x1 0.1] -0.08 0.2 0.0001] 0.4]]]
    set ny [int [floor [/ [+ [- $y2 $y1 0.1] -0.08 0.2 0.0001] 0.4]]]
    return [list $nx $ny]
}

# CG stage: M_CG under its cascode M_CC, with R_CG and R_SRC, in one substrate ring
# Ports: rfin and outcg on the left edge, vgcg and vss on the bottom, vdd on top.
# The row from the left: M_CC, its gate tied to vdd, then M_CG. The cascode's outer strips
# take the lower bus and its inner ones (outcg) the upper one; its lower bus turns up beside
# its last strip into the CG's upper (drain) bus, the shortest join of the two devices.
proc cg_stage::stage {cell} {
    variable via1_ohm
    variable via2_ohm
    begin_cell $cell

    # rows: cascode, then CG
    set nf_cascode 8
    set nf 40
    set my 1.6
    set cx 1.8
    set cascode [finger_row mcc $cx $my $nf_cascode left]
    set mx [+ [dict get $cascode strip_last] 1.2]
    set cg [finger_row mcg $mx $my $nf right]

    # bus heights
    set source_y1 [+ $my 0.6]
    set source_y2 [+ $my 3.2]
    set drain_y1 [+ $my 4.0]
    set drain_y2 [+ $my 5.2]
    strips $cascode $source_y1 $source_y2 $drain_y1 $drain_y2
    strips $cg $source_y1 $source_y2 $drain_y1 $drain_y2

    # outcg: the cascode's upper bus out to the left edge
    set pitch [dict get $cg pitch]
    set cascode_last [dict get $cascode strip_last]
    set outcg_right [+ $cascode_last [- $pitch] 0.145]
    rectangle metal2 0 $drain_y1 $outcg_right $drain_y2

    # CG drain to cascode source: the cascode's lower bus, up beside its last strip, across
    set join_x1 [- $cascode_last 0.145]
    set join_x2 [+ $cascode_last 0.145]
    rectangle metal2 [- [dict get $cascode strip_first] 0.145] $source_y1 $join_x2 $source_y2
    rectangle metal2 $join_x1 $source_y1 $join_x2 $drain_y2
    set cg_last [dict get $cg strip_last]
    set drain_right [+ $cg_last [- $pitch] 0.225]
    rectangle metal2 $join_x1 $drain_y1 $drain_right $drain_y2

    # rfin: the CG's lower bus and the riser to R_SRC
    set rfin_bus_left [- [dict get $cg strip_first] 0.145]
    set rfin_left [+ $drain_right 0.2]
    set rfin_right [+ [dict get $cg link_right] 0.25]
    rectangle metal2 $rfin_bus_left $source_y1 $rfin_right $source_y2

    # rfin on met3 along the row's lower edge, under the core's rfin band
    # The port stub on the left edge and the CG's lower bus meet it through via2 fields.
    set band_y1 $source_y1
    set band_y2 [+ $my 2.0]
    rectangle metal3 0 $band_y1 $rfin_right $band_y2
    set stub_right 1.3
    lassign [via2_area 0.0 $band_y1 $stub_right $band_y2] nx ny
    if {$nx < 3 || $ny < 3} { error "cg_stage: rfin stub via of $nx x $ny cuts" }
    set stub_ohm [/ $via2_ohm [* $nx $ny]]
    lassign [via2_area [+ $rfin_bus_left 0.2] $band_y1 [- $rfin_right 0.2] $band_y2] nx ny
    if {$nx < 3 || $ny < 3} { error "cg_stage: rfin bus via of $nx x $ny cuts" }
    set field_ohm [/ $via2_ohm [* $nx $ny]]

    # R_CG and R_SRC
    set top_strap_high [dict get $cg top_high]
    set rb [+ $top_strap_high 1.0]
    set rsrc_x [- $rfin_right 6.0]
    set rcg_x [+ $cx 0.5]
    set rcg [place sky130_fd_pr__res_generic_po rcg $rcg_x $rb w 6 l 49.4 guard 0]
    set rsrc [place sky130_fd_pr__res_generic_po rsrc $rsrc_x $rb w 6 l 66 guard 0]
    set head_cuts [cuts [- 6.0 0.16]]
    if {[+ $rcg_x 6.5] > [- $rsrc_x 0.5]} {
        error "cg_stage: R_CG and R_SRC overlap"
    }

    # outcg: R_CG bottom head down to the cascode's upper bus
    set outcg_x1 [+ $rcg_x 0.5]
    set outcg_x2 [+ $rcg_x 1.7]
    rectangle metal2 $outcg_x1 $drain_y1 $outcg_x2 [+ $rb 1.9]
    via1_area $outcg_x1 [+ $rb 0.3] $outcg_x2 [+ $rb 1.8]

    # rfin: R_SRC bottom head down to the source bus
    rectangle metal2 $rfin_left $source_y1 $rfin_right [+ $rb 1.9]
    via1_area [+ $rfin_left 0.05] [+ $rb 0.3] [- $rfin_right 0.1] [+ $rb 1.8]

    # Substrate ring
    set width [+ $rfin_right 1.4]
    set height [+ [max [lindex $rcg 3] [lindex $rsrc 3]] 1.4]
    substrate_ring 0 0 $width $height

    # vss: R_SRC top head up to the ring
    set rsrc_top [lindex $rsrc 3]
    rectangle metal1 [+ $rsrc_x 0.02] [- $rsrc_top 2.0] [- $rfin_right 0.02] [- $height 0.25]

    # vdd: R_CG top head up to the top rail
    set rcg_top [lindex $rcg 3]
    via1_area [+ $rcg_x 0.1] [- $rcg_top 1.5] [+ $rcg_x 5.9] [- $rcg_top 0.3]
    port_rectangle vdd metal2 0 [- $rcg_top 1.6] $width $height

    # cascode gate: its top strap up to the vdd rail on met2, beside the outcg riser
    set gate_x1 [+ $outcg_x2 0.4]
    set gate_x2 [+ $gate_x1 1.2]
    if {$gate_x2 > [- [dict get $cascode strap_right] 0.05]} {
        error "cg_stage: the cascode's gate riser overhangs its strap"
    }
    set strap_y1 [dict get $cascode top_low]
    set strap_y2 [dict get $cascode top_high]
    via1_area $gate_x1 [+ $strap_y1 0.1] $gate_x2 [- $strap_y2 0.1]
    rectangle metal2 $gate_x1 [+ $strap_y1 0.1] $gate_x2 [- $rcg_top 1.5]
    set gate_via_cuts [* [int [floor [/ [- $gate_x2 $gate_x1 0.06] 0.32]]] \
        [int [floor [/ [- $strap_y2 $strap_y1 0.26] 0.32]]]]
    set riser_ohm [* 0.125 [/ [- $rcg_top 1.6 $strap_y2] [- $gate_x2 $gate_x1]]]
    set cascode_gate_ohm [+ [dict get $cascode gate_ohm] $riser_ohm [/ $via1_ohm $gate_via_cuts]]

    # vss: bottom rail on the ring
    set vss_x1 [+ $mx 3.5]
    port_rectangle vss metal2 $vss_x1 0 $width 1.0
    rectangle via1 [+ $vss_x1 0.1] 0.3 [- $width 0.3] 0.56

    # vgcg: the CG's bottom strap down to the bottom edge
    set bottom_strap_low [dict get $cg bottom_low]
    set vgcg_x1 [+ $mx 1.0]
    set vgcg_x2 [+ $mx 3.0]
    port_rectangle vgcg metal2 $vgcg_x1 0 $vgcg_x2 [+ $bottom_strap_low 0.7]
    rectangle via1 [+ $vgcg_x1 0.1] [+ $bottom_strap_low 0.1] [- $vgcg_x2 0.1] [+ $bottom_strap_low 0.6]

    # rfin and outcg on the left edge
    port_rectangle rfin metal2 0 $source_y1 $stub_right $source_y2
    port_rectangle outcg metal2 0 $drain_y1 1.0 $drain_y2

    end_cell
    puts "cell = $cell"
    puts "bbox_um = 0 0 [format %.3f $width] [format %.3f $height]"
    puts "mcg_fingers = $nf"
    puts "mcg_finger_width_um = [dict get $cg finger_width]"
    puts "mcc_fingers = $nf_cascode"
    puts "gate_cuts_cg = [dict get $cg gate_cuts]"
    puts "gate_resistance_cg_ohm = [format %.2f [dict get $cg gate_ohm]]"
    puts "gate_cuts_cascode_cg = [dict get $cascode gate_cuts]"
    puts "gate_resistance_cascode_cg_ohm = [format %.3f $cascode_gate_ohm]"
    puts "rfin_stub_via_ohm = [format %.3f $stub_ohm]"
    puts "rfin_bus_via_ohm = [format %.3f $field_ohm]"
    puts "head_contacts_rcg = $head_cuts"
    puts "head_contacts_rsrc = $head_cuts"
    # the cascode's gate is vdd itself: its poly and its riser in front of it
    puts "gate vdd ohm=[format %.3f $cascode_gate_ohm]"
}

# Coupling: C_C as 5 x 2 MIM units and R_B in its own substrate ring
# Ports: rfin (met4) on the left edge at the bottom, gcs on the right edge, vbcs and vss
# on the bottom edge.
proc cg_stage::coupling {cell} {
    variable high_poly_sheet
    variable high_poly_head
    begin_cell $cell

    # MIM array geometry
    # A unit's met3 plate is w + 0.4 wide plus 1.46 for its bottom plate contact on the
    # right; units are 1.2 apart, and the cell's met4 strips reach 0.6 past the end rows.
    set unit 27.5
    set columns 5
    set rows 2
    set plate_width [+ $unit 0.4 1.46]
    set plate_height [+ $unit 0.4]
    set pitch_x [+ $plate_width 1.2]
    set pitch_y [+ $plate_height 1.2]
    set array_width [- [* $columns $pitch_x] 1.2]
    set array_height [+ [- [* $rows $pitch_y] 1.2] 1.2]

    # rfin bar along the bottom, the array above it
    set bar_height 2.0
    set ay [+ $bar_height 0.4]
    set cap [place sky130_fd_pr__cap_mim_m3_1 cc 0 $ay \
        w $unit l $unit nx $columns ny $rows bconnect 1 tconnect 1]
    lassign $cap ax1 ay1 ax2 ay2
    if {abs([- $ax2 $ax1 $array_width]) > 0.001 || abs([- $ay2 $ay1 $array_height]) > 0.001} {
        error "coupling: MIM array is [- $ax2 $ax1] x [- $ay2 $ay1] um, not $array_width x $array_height"
    }
    set plate_bottom [+ $ay 0.6]

    # gcs: bottom plates joined in met3 across the gaps
    rectangle metal3 0 $plate_bottom $array_width [+ $plate_bottom [* $rows $pitch_y] -1.2]

    # rfin: top plates down to the bar
    # A top plate's met4 runs from 0.395 to w + 0.005 past its unit's left edge, clear of
    # the bottom plate contact strip.
    for {set k 0} {$k < $columns} {incr k} {
        set x1 [+ [* $k $pitch_x] 0.395]
        set x2 [+ [* $k $pitch_x] $unit 0.005]
        rectangle metal4 $x1 [- $bar_height 0.1] $x2 [+ $plate_bottom 0.6]
    }
    set bar_right [+ [* [- $columns 1] $pitch_x] $unit 0.005]
    rectangle metal4 0 0 $bar_right $bar_height
    port_rectangle rfin metal4 0 0 2.0 $bar_height

    # R_B and its substrate ring
    set ring_x [+ $array_width 1.5]
    set ring_width 4.89
    set rb_width 0.69
    set rb_length 41.1
    set rb_x [+ $ring_x 0.6 1.5]
    set rb_y 1.6
    set rb [place sky130_fd_pr__res_high_po_0p69 rb $rb_x $rb_y l $rb_length guard 0]
    set rb_top [lindex $rb 3]
    set center [+ $rb_x [/ $rb_width 2.0]]
    set ring_top [+ $rb_top 1.6]
    set width [+ $ring_x $ring_width 0.13]
    substrate_ring [- $ring_x 0.13] 0 $width [+ $ring_top 0.13]

    # vbcs: bottom head down to the bottom edge
    via1_area [- $center 0.15] [+ $rb_y 0.4] [+ $center 0.15] [+ $rb_y 1.9]
    port_rectangle vbcs metal2 [- $center 0.55] 0 [+ $center 0.55] [+ $rb_y 2.0]

    # vss: ring bottom side at the bottom edge
    set vss_x2 [- $center 0.9]
    port_rectangle vss metal2 $ring_x 0 $vss_x2 1.0
    rectangle via1 [+ $ring_x 0.17] 0.3 [- $vss_x2 0.1] 0.56

    # gcs: top head to the right edge
    # The plates reach the CS gate in met3 drawn by the core over this edge; the head's
    # met2 meets that band through the core's via array, so no cut sits in the RF path.
    set head_y1 [- $rb_top 2.0]
    set head_y2 [- $rb_top 0.05]
    via1_area [- $center 0.15] [+ $head_y1 0.2] [+ $center 0.15] [- $head_y2 0.2]
    set gcs_x [+ $array_width 0.2]
    rectangle metal2 $gcs_x $head_y1 $width $head_y2
    port_rectangle gcs metal2 [- $width 1.0] $head_y1 $width $head_y2

    set height [+ $ay $array_height]
    set unit_ff [+ [* 2.0 $unit $unit] [* 0.19 4 $unit]]
    set rb_ohm [+ [* $high_poly_sheet [/ $rb_length $rb_width]] [* 2 $high_poly_head]]
    end_cell
    puts "cell = $cell"
    puts "bbox_um = 0 0 [format %.3f $width] [format %.3f $height]"
    puts "mim_units = [* $columns $rows]"
    puts "mim_unit_um = $unit x $unit"
    puts "c_c_pf = [format %.3f [/ [* $columns $rows $unit_ff] 1000.0]]"
    puts "r_b_kohm = [format %.2f [/ $rb_ohm 1000.0]]"
    puts "rfin_port_layer = metal4"
    puts "plate_sheet_x2_um = [format %.3f $array_width]"
    puts "plate_sheet_y1_um = [format %.3f $plate_bottom]"
    puts "plate_sheet_y2_um = [format %.3f [+ $plate_bottom [* $rows $pitch_y] -1.2]]"
    puts "plate_sheet_length_um = [format %.3f $array_width]"
}

# Load resistor: R_CS between the vdd rail on top and a wide outcs port at the bottom
proc cg_stage::load_resistor {cell} {
    begin_cell $cell

    set rcs_width 30.0
    set rcs_length 63.6
    set ry 0.5
    set rcs [place sky130_fd_pr__res_generic_po rcs 0 $ry w $rcs_width l $rcs_length guard 0]
    set top [lindex $rcs 3]
    set head_cuts [cuts [- $rcs_width 0.16]]

    # outcs: bottom head down to the bottom edge
    via1_area 0.3 [+ $ry 0.3] [- $rcs_width 0.3] [+ $ry 1.8]
    port_rectangle outcs metal2 0 0 $rcs_width [+ $ry 1.9]

    # vdd: top head up to the top rail
    set height [+ $top 0.5]
    via1_area 0.3 [- $top 1.8] [- $rcs_width 0.3] [- $top 0.3]
    port_rectangle vdd metal2 0 [- $top 1.9] $rcs_width $height

    end_cell
    puts "cell = $cell"
    puts "bbox_um = 0 0 [format %.3f $rcs_width] [format %.3f $height]"
    puts "head_contacts_rcs = $head_cuts"
}

# Entry points

proc cg_stage_draw {cell} {
    ::cg_stage::stage $cell
}

proc coupling_draw {cell} {
    ::cg_stage::coupling $cell
}

proc load_resistor_draw {cell} {
    ::cg_stage::load_resistor $cell
}
