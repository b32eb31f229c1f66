# sense_inverter: the skewed inverter from RBL to DOUT under one column's precharge

source [file join [file dirname [file normalize [info script]]] rbl_precharge.tcl]

proc esktile::sense_inverter_defaults {} {
    return {
        wp 1.00 lp 0.13 wn 0.30 ln 0.13
        width 4.03 wbl {2.655 2.855} rbl {3.165 3.365}
        vss_rail {-0.12 0.12} vdd_rail {-0.12 0.12} ptie {-0.15 0.15} ntie {-0.15 0.15}
        tie_cuts {0.25 -0.08 3.78 0.08}
    }
}

# The pull-up is drawn as two fingers, so wp is the width of one.
proc esktile::sense_inverter_params {block} {
    set periphery [dict get $block periphery]
    foreach role {sense_p sense_n} count {2 1} {
        set fingers [expr {[dict exists $periphery $role fingers] ? [dict get $periphery $role fingers] : 1}]
        if {$fingers != $count} {
            error "sense_inverter: periphery.$role has $fingers fingers, and the cell draws $count"
        }
    }
    set parameters [dict merge [sense_inverter_defaults] [rbl_column_frame]]
    dict set parameters wp [snap [expr {[dict get $periphery sense_p w] / 2.0}]]
    dict set parameters lp [dict get $periphery sense_p l]
    dict set parameters wn [dict get $periphery sense_n w]
    dict set parameters ln [dict get $periphery sense_n l]
    return $parameters
}

# Where everything goes, in um from the lower left corner of the pitch.
# The pull-up pair and the pull-down share the first gate column and the
# DOUT contact column. RBL reaches the gates on a Metal1 line between the
# strips, and DOUT leaves on Metal2 at the left, clear of WBL.
proc esktile::sense_inverter_layout {parameters} {
    dict with parameters {}
    set cut [rule contact_size]
    set enc [rule diff_surround]
    set via [rule via_size]
    set endcap [rule via_endcap]
    set m1_space [rule metal_spacing]
    set tap [expr {$cut + 2 * $enc}]

    # rows, bottom to top
    set y_n [expr {[lindex $ptie 1] + [rule fet_tap]}]
    set n_top [expr {$y_n + max($wn, $tap)}]
    set well_bottom [expr {$n_top + [rule nwell_ndiff]}]
    set y_p [expr {$well_bottom + [rule sub_surround]}]
    set y_cut [snap [expr {($n_top + $y_p - $cut) / 2.0}]]
    set height [snap [expr {$y_p + $wp + [rule fet_tap] + [lindex $ntie 1]}]]

    # columns, left to right
    set gap [expr {max([lindex [strip_gap_minimum $wn 1] 0], [lindex [strip_gap_minimum $wp 1] 0])}]
    set x0 [expr {[rule diff_spacing] / 2.0}]
    set pull_down [access_stack_check [dict create type n w $wn lengths [list $ln] gate_gap $gap \
        gate_space [rule poly_spacing] poly_below [rule gate_extension] poly_above [expr {$y_p - $y_n - $wn}] contacts {1 1}]]
    set pull_up [matched_pair_check [dict create type p w $wp l $lp gate_gap $gap gate_space [expr {$cut + 2 * $gap}] \
        poly_below [rule gate_extension] poly_above [rule gate_extension] contacts {1 1 1}]]
    set pair [matched_pair_layout $pull_up]
    lassign [lmap x [dict get $pair contact_x] {expr {$x0 + $x}}] x_vdd x_out x_vdd2
    lassign [lmap x [dict get $pair gate_x] {expr {$x0 + $x}}] gate_a gate_b
    set x_vss [expr {$x0 + [lindex [dict get [access_stack_layout $pull_down] contact_x] 0]}]
    set x_cut [snap [expr {$x_out + $cut + $m1_space + $endcap}]]

    return [dict create height $height pull_down $pull_down pull_up $pull_up x0 $x0 \
        x_vss $x_vss x_vdd $x_vdd x_out $x_out x_vdd2 $x_vdd2 gate_a $gate_a gate_b $gate_b x_cut $x_cut \
        pair_right [expr {$x0 + [lindex [dict get $pair diffusion] 2]}] \
        y_n $y_n n_top $n_top y_p $y_p y_cut $y_cut well_bottom $well_bottom \
        out_m2 [list [expr {$x_out + $cut / 2.0 - $via / 2.0}] [expr {$x_out + $cut / 2.0 + $via / 2.0}]]]
}

proc esktile::sense_inverter_check {parameters} {
    set owner sense_inverter
    keys_check $owner [sense_inverter_defaults] $parameters
    rbl_column_frame_check $owner $parameters
    dict with parameters {}
    set pad [expr {[rule contact_size] + 2 * [rule diff_surround]}]
    length_check $owner wp $wp $pad "a contact column inside each finger"
    length_check $owner wn $wn [rule diff_width] Act.a
    length_check $owner lp $lp [rule poly_width] Gat.a
    length_check $owner ln $ln [rule poly_width] Gat.a
    if {abs($lp - $ln) > 1e-9} {
        error "$owner: sense_p l = $lp and sense_n l = $ln differ, and the cell draws both on one gate column"
    }

    set layout [sense_inverter_layout $parameters]
    dict with layout {}
    set m2_space [rule mmetal_spacing]
    if {[lindex $out_m2 1] + $m2_space > [lindex $wbl 0] + 1e-9} {
        error "$owner: DOUT at x = [lindex $out_m2 1] is not a Metal2 space left of WBL {$wbl}"
    }
    if {$x_cut + [rule contact_size] + [rule via_endcap] + [rule metal_spacing] > [lindex $rbl 0] + 1e-9} {
        error "$owner: the RBL gate contact at x = $x_cut does not fit left of RBL {$rbl}"
    }
    if {$pair_right > $width - [rule diff_spacing] / 2.0 + 1e-9} {
        error "$owner: the pull-up pair ends at x = [format %.3f $pair_right], over the $width um pitch"
    }
    return $parameters
}

proc esktile::sense_inverter_draw {parameters} {
    dict with parameters {}
    set layout [sense_inverter_layout $parameters]
    dict with layout {}

    set cut [rule contact_size]
    set enc [rule diff_surround]
    set via [rule via_size]
    set endcap [rule via_endcap]
    set well_tie [rule nwell_ntap]
    set n_cut [expr {$y_n + [dict get [access_stack_layout $pull_down] contact_y]}]
    set p_bottom [expr {$y_p + $enc}]
    set p_top [expr {$y_p + $wp - $enc}]
    lassign $rbl rbl_left rbl_right

    begin

    # devices, with the pull-up contacts the height of the strip
    place $x0 $y_n $x0 $y_n
    access_stack_draw $pull_down
    place $x0 $y_p $x0 $y_p
    matched_pair_draw $pull_up
    foreach x [list $x_vdd $x_out $x_vdd2] {
        rect pdc $x $p_bottom [expr {$x + $cut}] $p_top
    }

    # VSS and VDD sources to their rails
    rect m1 $x_vss [lindex $vss_rail 1] [expr {$x_vss + $cut}] [expr {$n_cut + $cut + $endcap}]
    foreach x [list $x_vdd $x_vdd2] {
        rect m1 $x [expr {$p_bottom - $endcap}] [expr {$x + $cut}] [expr {$height + [lindex $vdd_rail 0]}]
    }

    # DOUT: both drains, then down to the bottom edge on metal2
    lassign $out_m2 out_left out_right
    set y_via [expr {$n_cut + $cut / 2.0 - $via / 2.0}]
    rect m1 $x_out [expr {$n_cut - $endcap}] [expr {$x_out + $cut}] [expr {$p_top + $endcap}]
    rect m1 [expr {$x_out - $endcap}] [expr {$y_via - $endcap}] [expr {$x_out + $cut + $endcap}] [expr {$y_via + $via + $endcap}]
    rect via1 $out_left $y_via $out_right [expr {$y_via + $via}]
    rect m2 $out_left 0 $out_right [expr {$y_via + $via + $endcap}]

    # RBL: from the top edge to a gate contact between the strips
    set y_line [expr {$y_cut + $cut / 2.0 - $via / 2.0}]
    set pad [expr {$cut + 2 * $endcap}]
    rect poly $gate_a [expr {$y_cut - $enc}] [expr {$x_cut + $cut + $enc}] [expr {$y_cut + $cut + $enc}]
    rect pc $x_cut $y_cut [expr {$x_cut + $cut}] [expr {$y_cut + $cut}]
    rect m1 [expr {$x_cut - $endcap}] [expr {$y_cut + $cut / 2.0 - $pad / 2.0}] [expr {$rbl_right + $endcap}] [expr {$y_cut + $cut / 2.0 + $pad / 2.0}]
    rect via1 $rbl_left $y_line $rbl_right [expr {$y_line + $via}]
    rect m2 $rbl_left [expr {$y_line - $endcap}] $rbl_right $height

    # substrate ties and VSS rail on the bottom edge, as the leaf's
    lassign $tie_cuts x1 y1 x2 y2
    rect psd 0 [lindex $ptie 0] $width [lindex $ptie 1]
    rect psc $x1 $y1 $x2 $y2
    rect m1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]

    # n-well ties and VDD rail on the top edge, shared with the precharge
    rect nwell [expr {-$well_tie}] $well_bottom [expr {$width + $well_tie}] [expr {$height + [lindex $ntie 1] + $well_tie}]
    rect nsd 0 [expr {$height + [lindex $ntie 0]}] $width [expr {$height + [lindex $ntie 1]}]
    rect nsc $x1 [expr {$height + $y1}] $x2 [expr {$height + $y2}]
    rect m1 0 [expr {$height + [lindex $vdd_rail 0]}] $width [expr {$height + [lindex $vdd_rail 1]}]

    # ports, in netlist order
    pin RBL m2 $rbl_left [expr {$y_line - $endcap}] $rbl_right $height
    pin DOUT m2 $out_left 0 $out_right [expr {$y_via + $via + $endcap}]
    pin VDD m1 0 [expr {$height + [lindex $vdd_rail 0]}] $width [expr {$height + [lindex $vdd_rail 1]}]
    pin VSS m1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]

    return [cell_close $width $height]
}
