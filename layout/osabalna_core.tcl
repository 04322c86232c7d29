# osabalna core layout

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {cs_stage cg_stage follower} {
    source [file join $root layout $part.tcl]
}

namespace eval core {
    namespace path {::tcl::mathop ::tcl::mathfunc}
    variable figures [dict create]
    variable sheet [dict create metal2 0.125 metal3 0.047 metal4 0.047]
    variable cut_ohm 3.41
}

# drawing in um

proc core::um {value} {
    return [format %.3fum [* 0.005 [round [/ $value 0.005]]]]
}

proc core::rect {layer x1 y1 x2 y2} {
    box values [um [min $x1 $x2]] [um [min $y1 $y2]] [um [max $x1 $x2]] [um [max $y1 $y2]]
    paint $layer
}

# a via area with both metals around it
proc core::via {x1 y1 x2 y2 lower upper} {
    set cut [dict get {metal1:metal2 via1 metal2:metal3 via2 metal3:metal4 via3} $lower:$upper]
    rect $lower [- $x1 0.1] [- $y1 0.1] [+ $x2 0.1] [+ $y2 0.1]
    rect $upper [- $x1 0.1] [- $y1 0.1] [+ $x2 0.1] [+ $y2 0.1]
    rect $cut $x1 $y1 $x2 $y2
}

# cuts along one side of a via area, as Magic's GDS output squares it
# border, size and spacing of via2 and via3 from the kit's cifoutput rules
proc core::cuts {cut length} {
    lassign [dict get {via2 {0.04 0.2 0.2} via3 {0.06 0.2 0.2}} $cut] border size space
    return [int [floor [/ [+ $length [* -2 $border] $space 0.0001] [+ $size $space]]]]
}

# a via area's resistance, its cuts in parallel
proc core::via_ohm {cut x1 y1 x2 y2} {
    variable cut_ohm
    return [/ $cut_ohm [* [cuts $cut [- $x2 $x1]] [cuts $cut [- $y2 $y1]]]]
}

# a via array on an RF net: at least 3 x 3 cuts; returns its resistance
proc core::rf_via {x1 y1 x2 y2 lower upper} {
    variable cut_ohm
    set cut [dict get {metal2:metal3 via2 metal3:metal4 via3} $lower:$upper]
    set nx [cuts $cut [- $x2 $x1]]
    set ny [cuts $cut [- $y2 $y1]]
    if {$nx < 3 || $ny < 3} { error "core: an RF via array of $nx x $ny cuts at $x1 $y1" }
    via $x1 $y1 $x2 $y2 $lower $upper
    return [/ $cut_ohm [* $nx $ny]]
}

proc core::label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

proc core::label_net {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# a wire's resistance from its squares
proc core::wire_ohm {layer length width} {
    variable sheet
    return [* [dict get $sheet $layer] [/ [double $length] $width]]
}

# parts' figures, kept as they print them
proc core::draw_part {script} {
    variable figures
    rename ::puts ::core::plain_puts
    proc ::puts {args} {
        set text [lindex $args end]
        if {[regexp {^(\w+) = (\S+)$} $text -> name value]} {
            dict set ::core::figures $name $value
        }
        ::core::plain_puts {*}$args
    }
    try {
        uplevel #0 $script
    } finally {
        rename ::puts {}
        rename ::core::plain_puts ::puts
    }
}

proc core::figure {name} {
    variable figures
    if {![dict exists $figures $name]} { error "core: no figure $name from the parts" }
    return [dict get $figures $name]
}

# a part's size and port rectangles, in its own um
proc core::measure {cell ports} {
    load $cell
    select top cell
    set size [lmap v [lrange [box values] 2 3] {* 0.005 $v}]
    set boxes [dict create]
    foreach port $ports {
        if {[catch {findlabel $port} problem]} { error "core: $cell has no label $port" }
        dict set boxes $port [lmap v [box values] {* 0.005 $v}]
    }
    return [list $size $boxes]
}

# an instance with its lower left at (x, y); flip is none, sideways or upsidedown
proc core::place {cell instance x y flip} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $instance
    select cell $instance
    if {$flip ne "none"} { $flip }
    set bb [select bbox]
    move [- [round [/ $x 0.005]] [lindex $bb 0]] [- [round [/ $y 0.005]] [lindex $bb 1]]
    select clear
}

# a port rectangle of an instance, in core um
proc core::at {part port} {
    variable placed
    lassign [dict get $placed $part] x y flip w h boxes
    lassign [dict get $boxes $port] x1 y1 x2 y2
    switch $flip {
        sideways   { return [list [- [+ $x $w] $x2] [+ $y $y1] [- [+ $x $w] $x1] [+ $y $y2]] }
        upsidedown { return [list [+ $x $x1] [- [+ $y $h] $y2] [+ $x $x2] [- [+ $y $h] $y1]] }
        default    { return [list [+ $x $x1] [+ $y $y1] [+ $x $x2] [+ $y $y2]] }
    }
}

proc core::record {part cell x y flip} {
    variable placed
    variable parts
    lassign [dict get $parts $cell] size boxes
    lassign $size w h
    dict set placed $part [list $x $y $flip $w $h $boxes]
    place $cell $part $x $y $flip
}

proc core::size_of {cell} {
    variable parts
    return [lindex [dict get $parts $cell] 0]
}

# the core: parts, placement, wiring, ports
proc core::build {} {
    variable parts
    variable placed
    # parts
    draw_part {cs_stage_draw cs_stage}
    draw_part {cg_stage_draw cg_stage}
    draw_part {coupling_draw coupling}
    draw_part {load_resistor_draw load_resistor}
    draw_part {follower_draw follower}

    set parts [dict create \
        cs_stage      [measure cs_stage {outcs gcs vcas en trim0 trim1 trim2 trim3 vss}] \
        cg_stage      [measure cg_stage {rfin outcg vgcg vss vdd}] \
        coupling      [measure coupling {rfin gcs vbcs vss}] \
        load_resistor [measure load_resistor {outcs vdd}] \
        follower      [measure follower {in out xout vss vbsf vgsf vdd g}]]
    set placed [dict create]

    cellname create osabalna_core
    load osabalna_core
    units internal
    snap internal

    # floorplan
    # CS stage on the bottom edge, R_CS on its drain, the N follower beside R_CS;
    # to the left C_C (upside down, so its gate port meets the CS gate), the CG
    # and the P follower, whose input meets the CG's drain.
    lassign [size_of cs_stage] ws hs
    lassign [size_of cg_stage] wg hg
    lassign [size_of coupling] wc hc
    lassign [size_of load_resistor] wl hl
    lassign [size_of follower] wf hf

    set yf [+ $hs 0.5]
    lassign [dict get [lindex [dict get $parts follower] 1] in] - fy1 - fy2
    lassign [dict get [lindex [dict get $parts cg_stage] 1] outcg] - gy1 - gy2
    set xg [+ $wf 10.0]
    set yg [+ $yf [/ [+ $fy1 $fy2] 2.0] [- [/ [+ $gy1 $gy2] 2.0]]]
    set xc [+ $xg $wg 3.0]
    set yc [- [+ $yg 3.8] $hc]
    set xs [+ $xc $wc 16.0]
    lassign [dict get [lindex [dict get $parts cs_stage] 1] outcs] ox1 - ox2 -
    set xl [- [+ $xs [/ [+ $ox1 $ox2] 2.0]] [/ $wl 2.0]]
    set xn [+ $xl $wl 3.0]
    set width [+ $xs $ws]
    set top [+ $yg $hg 5.0]
    set vdd_y1 [- [+ $yg $hg] 2.5]

    record xcs cs_stage $xs 0 none
    record xcg cg_stage $xg $yg none
    record xcc coupling $xc $yc upsidedown
    record xrcs load_resistor $xl $yf none
    record xsfp follower 0 $yf none
    record xsfn follower $xn $yf sideways
    puts "core_width_um = [format %.2f $width]"
    puts "core_height_um = [format %.2f $top]"
    puts "core_area_um2 = [format %.0f [* $width $top]]"

    # vdd strap along the top, the whole strap the pin
    set pad_side 10.2
    rect metal3 0 $vdd_y1 $width $top
    lassign [at xcg vdd] x1 y1 x2 y2
    set rcg_tap [via_ohm via2 [+ $x1 0.5] [+ $y1 0.3] [- $x2 0.5] [- $y2 0.3]]
    via [+ $x1 0.5] [+ $y1 0.3] [- $x2 0.5] [- $y2 0.3] metal2 metal3
    foreach part {xsfp xsfn xrcs} {
        lassign [at $part vdd] x1 y1 x2 y2
        via [+ $x1 0.3] [+ $y1 0.2] [- $x2 0.3] [- $y2 0.2] metal2 metal3
        rect metal3 $x1 $y1 $x2 $top
    }
    lassign [at xrcs vdd] x1 y1 x2 y2
    set rcs_tap [+ [via_ohm via2 [+ $x1 0.3] [+ $y1 0.2] [- $x2 0.3] [- $y2 0.2]] \
        [wire_ohm metal3 [- $vdd_y1 $y2] [- $x2 $x1]]]
    label_port vdd metal3 0 $vdd_y1 $width $top

    # vss band along the bottom, the whole band the pin
    # The array's switch strap joins it through one via field under the whole row of units,
    # so that each unit returns straight down; fed at the centre alone, the strap's own
    # 0.12 ohm lay in series with every code's Rdeg.
    rect metal3 0 0 $width 8
    set fx1 [+ $xs [figure array_x1_um]]
    set fx2 [+ $xs [figure array_x2_um]]
    set field_ohm [via_ohm via2 $fx1 0.5 $fx2 7.5]
    via $fx1 0.5 $fx2 7.5 metal2 metal3
    label_port vss metal3 0 0 $width 8

    # the array's return: the field's cuts, and the strap (met1 and met2) from the units'
    # columns down across half its height
    set h [figure vss_strap_height_um]
    set array_return [+ $field_ohm [/ [* 0.0625 [/ $h 2.0]] [- $fx2 $fx1]]]
    puts "vdd_tap_rcg_ohm = [format %.3f $rcg_tap]"
    puts "vdd_tap_rcs_ohm = [format %.3f $rcs_tap]"
    puts "vss_array_return_ohm = [format %.3f $array_return]"

    # rfin: the pin on the top edge, a met4 riser between the P follower and the CG,
    # and a band over the CG's source bus onto C_C's top plate bar
    set rx1 [+ $wf 1.5]
    set rx2 [- $xg 1.5]
    set band_y1 [+ $yg 1.8]
    set band_y2 [+ $yg 3.6]
    rect metal4 $rx1 $band_y1 $rx2 $top
    # met3 under met4 over the CG halves the band's resistance there
    foreach layer {metal3 metal4} {
        rect $layer [- $rx2 3.0] $band_y1 [+ $xg $wg 2.0] $band_y2
    }
    rect metal4 $rx1 $band_y1 [+ $xg $wg] $band_y2
    foreach x [list [- $rx2 2.8] [+ $xg $wg 0.2]] {
        rf_via $x [+ $band_y1 0.2] [+ $x 1.6] [- $band_y2 0.2] metal3 metal4
    }
    lassign [at xcc rfin] cx1 cy1 cx2 cy2
    set bar_y2 [+ $yg 7.0]
    rect metal4 [+ $xg $wg] $band_y1 [+ $xc $wc -12] $bar_y2
    lassign [at xcg rfin] x1 y1 x2 y2
    rect metal2 [- $rx2 3.0] $y1 $x2 $y2
    set tap [+ [rf_via [- $rx2 2.8] [+ $y1 0.2] [- $rx2 0.2] [- $y2 0.2] metal2 metal3] \
        [rf_via [- $rx2 2.8] [+ $y1 0.2] [- $rx2 0.2] [- $y2 0.2] metal3 metal4]]
    label_port rfin metal4 $rx1 [- $top 1] $rx2 $top

    # rfin pieces
    # From the pin down the riser to the CG's source tap; from there along the band (met3
    # and met4 over the CG) to C_C's top-plate bar, which the wide met4 feeds from its left
    # end under uniform load (R/3).
    set rfin_port [wire_ohm metal4 [- $top $band_y1] [- $rx2 $rx1]]
    set rfin_band [+ [/ [wire_ohm metal4 [- [+ $xg $wg] $rx2] [- $band_y2 $band_y1]] 2.0] \
        [wire_ohm metal4 [- $xc [+ $xg $wg]] [- $bar_y2 $band_y1]]]
    set rfin_bar [/ [wire_ohm metal4 [figure plate_sheet_length_um] [- $bar_y2 $band_y1]] 3.0]
    set rfin_cc [+ $rfin_band $rfin_bar]
    puts "rfin_strap_ohm = [format %.3f $rfin_port]"
    puts "rfin_cg_tap_ohm = [format %.3f $tap]"
    puts "rfin_to_cc_ohm = [format %.3f $rfin_cc]"

    # outcg: the CG's drain straight across to the P follower's input
    lassign [at xsfp in] ix1 iy1 ix2 iy2
    lassign [at xcg outcg] x1 y1 x2 y2
    set oy1 [max $iy1 $y1]
    set oy2 [min $iy2 $y2]
    label_net outcg metal2 [- $ix2 0.5] $oy1 [+ $x1 0.5] $oy2
    puts "outcg_wire_um = [format %.1f [- $x1 $ix2]]"

    # outcs: the cascode's drain up to R_CS, and beside R_CS to the N follower's input
    lassign [at xcs outcs] sx1 sy1 sx2 sy2
    lassign [at xrcs outcs] lx1 ly1 lx2 ly2
    label_net outcs metal2 $lx1 [- $sy2 1.0] $lx2 [+ $ly1 1.0]
    lassign [at xsfn in] nx1 ny1 nx2 ny2
    set vx1 [+ $lx2 0.5]
    set vx2 [+ $lx2 2.5]
    rect metal2 [- $lx2 1.0] [- $sy2 1.0] $vx2 [+ $ly1 1.0]
    rect metal2 $vx1 [- $sy2 1.0] $vx2 $ny2
    rect metal2 $vx1 $ny1 [+ $nx1 0.5] $ny2
    puts "outcs_wire_um = [format %.1f [+ [- $ny2 $sy2] [- $nx1 $vx1]]]"

    # outcs pad: a MIM to vdd above the N follower; the CG's drain, under its cascode, sees
    # R_CG alone and lags the CS's, and the pad brings the two within the row at the typical corner
    set px [+ $nx1 5.0]
    set py [+ $ny2 8.0]
    box values [um $px] [um $py] [um $px] [um $py]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcpad w $pad_side l $pad_side
    select cell xcpad
    set bb [select bbox]
    move [- [round [/ $px 0.005]] [lindex $bb 0]] [- [round [/ $py 0.005]] [lindex $bb 1]]
    select clear
    rect metal2 $vx1 $ny2 $vx2 [+ $py 4.5]
    via [+ $vx1 0.2] [+ $py 2.2] [- $vx2 0.2] [+ $py 4.3] metal2 metal3
    via [+ $vx1 0.2] [+ $py 2.2] [- $vx2 0.2] [+ $py 4.3] metal3 metal4
    rect metal4 $vx1 [+ $py 2.1] [+ $px 2.0] [+ $py 4.4]
    rect metal3 [+ $px 0.5] [+ $py $pad_side] [+ $px $pad_side] $vdd_y1
    puts "outcs_pad_um = $pad_side x $pad_side"

    # gcs: C_C's bottom-plate sheet on in met3 over R_B and the gap onto the CS stage's
    # gate band, met4 over it from the MIM array's edge to the CS gate plate's own met4;
    # no cut lies between the plates and the gate
    set gap_x [+ $xc $wc]
    set gb1 [figure gcs_band_y1_um]
    set gb2 [figure gcs_band_y2_um]
    set sheet_x2 [+ $xc [figure plate_sheet_x2_um]]
    set sheet_y1 [- [+ $yc $hc] [figure plate_sheet_y2_um]]
    set sheet_y2 [- [+ $yc $hc] [figure plate_sheet_y1_um]]
    if {$gb1 < $sheet_y1 || $gb2 > $sheet_y2} { error "core: the CS gate band leaves C_C's plate sheet" }
    set plate_x1 [+ $xs [figure gate_plate_x1_um]]
    rect metal3 [- $sheet_x2 1.0] $gb1 [+ $xs 2.0] $gb2
    set m4_x1 [+ $sheet_x2 0.6]
    set m4_y1 [+ $gb1 0.2]
    set m4_y2 [- $gb2 0.2]
    rect metal4 $m4_x1 $m4_y1 [+ $plate_x1 2.0] $m4_y2
    foreach x [list [+ $m4_x1 0.3] [- $xs 3.0] [+ $xs 4.0] [- $plate_x1 2.0]] {
        rf_via $x [+ $m4_y1 0.3] [+ $x 1.6] [- $m4_y2 0.3] metal3 metal4
    }

    # R_B's head onto the band
    lassign [at xcc gcs] x1 y1 x2 y2
    if {$y1 < $gb1 || $y2 > $gb2} { error "core: R_B's head leaves the CS gate band" }
    rf_via [- $x2 3.0] [+ $y1 0.1] [- $x2 0.3] [- $y2 0.1] metal2 metal3

    # gcs port: a met2 riser from the bottom edge
    rect metal2 [+ $gap_x 0.3] 0 [+ $gap_x 1.9] [+ $gb1 2.0]
    rf_via [+ $gap_x 0.4] [+ $gb1 0.3] [+ $gap_x 1.8] [+ $gb1 1.9] metal2 metal3
    label_port gcs metal2 [+ $gap_x 0.3] 0 [+ $gap_x 1.9] 1

    # gate figure from C_C's plates
    # The sheet as a line fed at its right end under uniform load (R/3) and its squeeze into
    # the band; the band met3 and met4 in parallel across the gap; inside the CS stage its own
    # feed beside the met4; then the stage's plate, contacts and poly.
    set sheet_h [- $sheet_y2 $sheet_y1]
    set sheet [+ [/ [wire_ohm metal3 [figure plate_sheet_length_um] $sheet_h] 3.0] \
        [* [/ 0.047 3.14159] [log [/ $sheet_h [- $gb2 $gb1]]]]]
    set band_length [- $xs $sheet_x2]
    set band [/ 1.0 [+ [/ 1.0 [wire_ohm metal3 $band_length [- $gb2 $gb1]]] \
        [/ 1.0 [wire_ohm metal4 $band_length [- $m4_y2 $m4_y1]]]]]
    set inner [wire_ohm metal4 [figure gate_plate_x1_um] [- $m4_y2 $m4_y1]]
    set feed [/ 1.0 [+ [/ 1.0 [figure gcs_feed_ohm]] [/ 1.0 $inner]]]
    set cs_gate [+ [figure gate_network_cs_ohm] $feed $band $sheet]
    puts "gcs_sheet_ohm = [format %.3f $sheet]"
    puts "gcs_band_ohm = [format %.3f $band]"
    puts "gcs_feed_with_met4_ohm = [format %.3f $feed]"
    puts "gcs_network_ohm = [format %.3f [figure gate_network_cs_ohm]]"

    # C_C's vbcs and vss, off its top edge and down the gap
    lassign [at xcc vbcs] x1 y1 x2 y2
    set vbcs_x [+ $gap_x 2.5]
    rect metal2 $x1 [- $y1 0.5] $x2 [+ $y2 1.5]
    rect metal2 $x1 [+ $y2 0.5] [+ $vbcs_x 1.5] [+ $y2 1.5]
    rect metal2 $vbcs_x 0 [+ $vbcs_x 1.5] [+ $y2 1.5]
    label_port vbcs metal2 $vbcs_x 0 [+ $vbcs_x 1.5] 1
    lassign [at xcc vss] x1 y1 x2 y2
    set vss_x [+ $gap_x 5.0]
    rect metal2 $x1 [- $y1 0.5] [- $x2 0.2] [+ $y2 3.0]
    rect metal2 $x1 [+ $y2 2.0] [+ $vss_x 3.0] [+ $y2 3.0]
    rect metal2 $vss_x 0.5 [+ $vss_x 3.0] [+ $y2 3.0]
    via [+ $vss_x 0.2] 0.6 [+ $vss_x 2.8] 7.4 metal2 metal3

    # vcas: down the gap onto the cascode gate band, with a met3 overlay
    lassign [at xcs vcas] x1 y1 x2 y2
    set vcas_x [+ $gap_x 9.0]
    rect metal2 $vcas_x 0 [+ $vcas_x 5.0] $y2
    rect metal2 $vcas_x $y1 [+ $x1 1.0] $y2
    via [+ $x1 0.5] [+ $y1 0.3] [- $x2 1.0] [- $y2 0.3] metal2 metal3
    label_port vcas metal2 $vcas_x 0 [+ $vcas_x 5.0] 1
    set cascode_gate [+ [figure gate_network_cascode_ohm] \
        [wire_ohm metal2 $y1 5.0] [wire_ohm metal3 [- $x2 $x1] [- $y2 $y1]]]

    # vgcg: a wide met2 line from the bottom edge to the CG's gate port
    lassign [at xcg vgcg] x1 y1 x2 y2
    rect metal2 [- $x1 8.0] 0 $x2 [- $y1 0.5]
    rect metal2 $x1 [- $y1 0.6] $x2 $y2
    label_port vgcg metal2 [- $x1 8.0] 0 $x2 1
    set cg_gate [+ [figure gate_resistance_cg_ohm] [wire_ohm metal2 $y1 [+ [- $x2 $x1] 8.0]]]

    # CG's vss down to the band
    lassign [at xcg vss] x1 y1 x2 y2
    rect metal2 $x1 0.5 $x2 $y2
    via [+ $x1 0.3] 0.6 [- $x2 0.3] 7.4 metal2 metal3

    # P follower: vss, vbsf, vgsf down in met2; out down in met4
    lassign [at xsfp vss] x1 y1 x2 y2
    rect metal2 $x1 0.5 $x2 $y2
    via [+ $x1 0.3] 0.6 [- $x2 0.3] 7.4 metal2 metal3
    foreach net {vbsf vgsf} {
        lassign [at xsfp $net] x1 y1 x2 y2
        rect metal2 $x1 0 $x2 $y2
        label_port $net metal2 $x1 0 $x2 1
    }
    lassign [at xsfp out] x1 y1 x2 y2
    via [+ $x1 0.3] [+ $y1 0.3] [- $x2 0.3] [+ $y1 3.0] metal2 metal3
    via [+ $x1 0.3] [+ $y1 0.3] [- $x2 0.3] [+ $y1 3.0] metal3 metal4
    rect metal4 $x1 0 $x2 [+ $y1 3.1]
    label_port outp metal4 $x1 0 $x2 1
    set out_path [+ $y1 3.1]

    # bias buses: vbsf and vgsf of the two followers, over the bottom
    set bus_vbsf {10.0 12.0}
    set bus_vgsf {13.0 15.0}
    foreach {net bus} [list vbsf $bus_vbsf vgsf $bus_vgsf] {
        lassign $bus b1 b2
        lassign [at xsfp $net] px1 - px2 -
        lassign [at xsfn $net] nx1 ny1 nx2 ny2
        rect metal3 $px1 $b1 $nx2 $b2
        via [+ $px1 0.3] [+ $b1 0.3] [- $px2 0.3] [- $b2 0.3] metal2 metal3
        via [+ $nx1 0.3] [+ $ny1 0.2] [- $nx2 0.3] [- $ny2 0.2] metal2 metal3
        rect metal3 $nx1 $b1 $nx2 $ny2
    }

    # N follower: vss down in met3 to the band; out down in met4
    lassign [at xsfn vss] x1 y1 x2 y2
    set x1 [max $x1 [+ [lindex [at xsfn vbsf] 2] 0.8]]
    via [+ $x1 0.3] [+ $y1 0.2] [- $x2 0.3] [- $y2 0.2] metal2 metal3
    rect metal3 $x1 0 $x2 $y2
    lassign [at xsfn out] x1 y1 x2 y2
    via [+ $x1 0.3] [+ $y1 0.3] [- $x2 0.3] [+ $y1 3.0] metal2 metal3
    via [+ $x1 0.3] [+ $y1 0.3] [- $x2 0.3] [+ $y1 3.0] metal3 metal4
    rect metal4 $x1 0 $x2 [+ $y1 3.1]
    label_port outn metal4 $x1 0 $x2 1
    puts "outp_path_um = [format %.1f $out_path]"
    puts "outn_path_um = [format %.1f [+ $y1 3.1]]"

    # cross buses in met4 over the bottom: each follower's sink to the opposite output
    # A: the P follower's sink, its xout down in met2, along to the OUTN riser.
    # B: the N follower's sink, its xout down in met4, along to the OUTP riser.
    # The sinks' drains are current sources: a bus's resistance is in series with them only.
    set bus_a {17.0 19.0}
    set bus_b {20.5 22.5}
    lassign $bus_a a1 a2
    lassign $bus_b b1 b2
    lassign [at xsfp xout] x1 y1 x2 y2
    rect metal2 $x1 $a1 $x2 $y2
    set xout_a [+ [rf_via [+ $x1 0.1] [+ $a1 0.1] [- $x2 0.1] [- $a2 0.1] metal2 metal3] \
        [rf_via [+ $x1 0.1] [+ $a1 0.1] [- $x2 0.1] [- $a2 0.1] metal3 metal4]]
    lassign [at xsfn out] ox1 - ox2 -
    rect metal4 $x1 $a1 $ox2 $a2
    set riser_a [wire_ohm metal2 [- $y1 $a1] [- $x2 $x1]]
    set bus_a_ohm [wire_ohm metal4 [- $ox1 $x1] [- $a2 $a1]]
    set xa $x1
    lassign [at xsfn xout] x1 y1 x2 y2
    set xout_b [+ [rf_via [+ $x1 0.1] [+ $y1 0.1] [- $x2 0.1] [+ $y1 2.1] metal2 metal3] \
        [rf_via [+ $x1 0.1] [+ $y1 0.1] [- $x2 0.1] [+ $y1 2.1] metal3 metal4]]
    rect metal4 $x1 $b1 $x2 [+ $y1 2.2]
    lassign [at xsfp out] px1 - px2 -
    rect metal4 $px1 $b1 $x2 $b2
    set riser_b [wire_ohm metal4 [- $y1 $b1] [- $x2 $x1]]
    set bus_b_ohm [wire_ohm metal4 [- $x1 $px2] [- $b2 $b1]]
    set cross_a [+ $riser_a $xout_a $bus_a_ohm]
    set cross_b [+ $riser_b $xout_b $bus_b_ohm]
    puts "cross_bus_um = [format %.1f [- $ox1 $xa]]"
    puts "cross_outn_ohm = [format %.3f $cross_a]"
    puts "cross_outp_ohm = [format %.3f $cross_b]"

    # array controls: the CS stage's own pins on the bottom edge
    foreach net {en trim0 trim1 trim2 trim3} {
        lassign [at xcs $net] x1 y1 x2 y2
        label_port $net metal2 $x1 0 $x2 1
    }

    # figures for the extraction
    puts "gate_resistance_cs_total_ohm = [format %.3f $cs_gate]"
    puts "gate_resistance_cg_total_ohm = [format %.3f $cg_gate]"
    puts "gate_resistance_cascode_total_ohm = [format %.3f $cascode_gate]"
    puts "head w=16 contacts=[figure head_contacts_unit]"
    puts "head w=6 contacts=[figure head_contacts_rcg]"
    if {[figure head_contacts_rsrc] != [figure head_contacts_rcg]} {
        error "core: R_CG and R_SRC share a width but not a head count"
    }
    puts "head w=30 contacts=[figure head_contacts_rcs]"
    puts "gate gcs ohm=[format %.3f $cs_gate]"
    puts "port rfin ohm=[format %.3f $rfin_port]"
    puts "series rfin cg gate=vgcg ohm=[format %.3f $tap]"
    puts "series rfin rsrc to=vss model=sky130_fd_pr__res_generic_po ohm=[format %.3f $tap]"
    puts "series rfin cc to=gcs model=sky130_fd_pr__cap_mim_m3_1 ohm=[format %.3f $rfin_cc]"
    # each C_F plate node is named on its follower's side, where the model's block decks cut
    # the followers off their drains, so that the feed goes with the follower
    puts "series outcg cf to=xsfp_g model=sky130_fd_pr__cap_mim_m3_1 node=xsfp_g_feed ohm=[figure cf_feed_ohm]"
    puts "series outcs cf to=xsfn_g model=sky130_fd_pr__cap_mim_m3_1 node=xsfn_g_feed ohm=[figure cf_feed_ohm]"
    puts "series outcg cx to=xsfp_gx model=sky130_fd_pr__cap_mim_m3_1 node=xsfp_gx_feed ohm=[figure cx_feed_ohm]"
    puts "series outcs cx to=xsfn_gx model=sky130_fd_pr__cap_mim_m3_1 node=xsfn_gx_feed ohm=[figure cx_feed_ohm]"
    # each sink's drain reaches the opposite output along its cross bus
    puts "series outn sink gate=xsfp_gx ohm=[format %.3f $cross_a]"
    puts "series outp sink gate=xsfn_gx ohm=[format %.3f $cross_b]"
    puts "series vdd rcg to=outcg model=sky130_fd_pr__res_generic_po ohm=[format %.4f $rcg_tap]"
    puts "series vdd rcs to=outcs model=sky130_fd_pr__res_generic_po ohm=[format %.4f $rcs_tap]"
    puts "series vss array gate=en,trim0,trim1,trim2,trim3 ohm=[format %.4f $array_return]"
    # the src strap's share common to every unit: the nearest unit's path
    puts "strap src gate=gcs ohm=[figure src_strap_ohm_min]"
    puts "gate vgcg ohm=[format %.3f $cg_gate]"
    puts "gate vcas ohm=[format %.3f $cascode_gate]"
    # the followers' gates are named by their instances, as the extraction names them
    puts "gate xsfp_g ohm=[figure gate_resistance_follower_ohm]"
    puts "gate xsfn_g ohm=[figure gate_resistance_follower_ohm]"
    puts "gate xsfp_gx ohm=[figure gate_resistance_sink_ohm]"
    puts "gate xsfn_gx ohm=[figure gate_resistance_sink_ohm]"

}

# write
core::build
select top cell
file mkdir [file join $root build layout]
gds write [file join $root build layout osabalna_core.gds]
puts "wrote build/layout/osabalna_core.gds"
quit -noprompt
