# wbl_driver: the write bit line driver under one column's sense inverter

source [file join [file dirname [file normalize [info script]]] sense_inverter.tcl]

# Devices are dicts {w l}. The input pair is in_p and in_n, the tri-state
# stack out_p and out_n, and clamp pulls WBL to VCC.
proc esktile::wbl_driver_defaults {} {
    return {
        in_p {w 0.50 l 0.13} in_n {w 0.30 l 0.13} out_p {w 1.00 l 0.13} out_n {w 1.00 l 0.13}
        clamp {w 0.50 l 0.13}
        width 4.03 wbl {2.655 2.855} rbl {3.165 3.365} dout {0.665 0.865}
        vss_rail {-0.12 0.12} vdd_rail {-0.12 0.12} ptie {-0.15 0.15} ntie {-0.15 0.15}
        tie_cuts {0.25 -0.08 3.78 0.08}
    }
}

# The sense inverter's DOUT runs down through this cell on Metal2, so its
# span comes from the same layout that draws it.
proc esktile::wbl_driver_params {block} {
    set periphery [dict get $block periphery]
    set parameters [dict merge [wbl_driver_defaults] [rbl_column_frame]]
    foreach {key role} {in_p wbl_in_p in_n wbl_in_n out_p wbl_p out_n wbl_n clamp wbl_clamp} {
        set size [dict get $periphery $role]
        if {[dict exists $size fingers] && [dict get $size fingers] != 1} {
            error "wbl_driver: periphery.$role has [dict get $size fingers] fingers, and the cell draws 1"
        }
        dict set parameters $key [dict create w [dict get $size w] l [dict get $size l]]
    }
    set sense [sense_inverter_layout [sense_inverter_params $block]]
    dict set parameters dout [lmap x [dict get $sense out_m2] {snap $x}]
    return $parameters
}

# Where everything goes, in um from the lower left corner of the pitch.
# The stacks' ENB and DINB gates run through from the PMOS row to the NMOS
# row, and the clamp shares the NMOS stack's WBL contact under WBL. The gate
# contacts of the stacks sit in one row between the rows, under the DINB track.
proc esktile::wbl_driver_layout {parameters} {
    dict with parameters {}
    set cut [rule contact_size]
    set enc [rule diff_surround]
    set via [rule via_size]
    set endcap [rule via_endcap]
    set m1_space [rule metal_spacing]
    set m2_space [rule mmetal_spacing]
    set to_diff [rule polycont_diff]
    set fet_tap [rule fet_tap]
    set via_pad [expr {$via + 2 * $endcap}]
    set half [expr {[rule diff_spacing] / 2.0}]
    set gap [rule diffcont_gate]
    set l_in [dict get $in_p l]
    set l_out [dict get $out_p l]
    set contact_y {apply {{w} {
        set cut [esktile::rule contact_size]
        set pad [expr {$cut + 2 * [esktile::rule diff_surround]}]
        esktile::snap [expr {(max($w, $pad) - $cut) / 2.0}]
    }}}

    # input pair
    set pair_p [dict create type p w [dict get $in_p w] l $l_in gate_gap $gap gate_space [expr {$cut + 2 * $gap}] \
        poly_below [rule gate_extension] poly_above [rule gate_extension] contacts {1 1 1}]
    set pair [matched_pair_layout $pair_p]
    set x_pair $half
    lassign [lmap x [dict get $pair contact_x] {expr {$x_pair + $x}}] x_dinb x_supply x_enb
    lassign [lmap x [dict get $pair gate_x] {expr {$x_pair + $x}}] x_din x_wen
    set pair_right [expr {$x_pair + [lindex [dict get $pair diffusion] 2]}]

    # stacks: the clamp's WBL contact sits under WBL, and the gates line up
    set x_wbl_cut [snap [expr {([lindex $wbl 0] + [lindex $wbl 1] - $cut) / 2.0}]]
    set clamp_gaps [list $gap [expr {max($gap, $enc + [rule diff_poly_space])}]]
    set clamp_p [dict create type n w [dict get $clamp w] lengths [list $l_out] gate_gap $clamp_gaps \
        gate_space [rule poly_spacing] poly_below 0 poly_above [rule gate_extension] contacts {1 1}]
    set clamp_strip [access_stack_layout $clamp_p]
    set x_clamp [snap [expr {$x_wbl_cut - [lindex [dict get $clamp_strip contact_x] 1]}]]
    set x_enb_gate [expr {$x_clamp + [lindex [dict get $clamp_strip gate_x] 0]}]
    set x_n [expr {$x_wbl_cut - $enc}]
    set x_dinb_gate [expr {$x_n + $enc + $cut + $gap}]
    set x_wen_gate [expr {$x_dinb_gate + $l_out + [rule poly_spacing]}]
    set x_p $x_clamp
    set first [expr {$enc + $cut + $gap}]
    set stack_space [snap [expr {$x_dinb_gate - $x_p - $first - $l_out}]]
    set x_vdd [expr {$x_p + $enc}]
    set x_wbl_p [expr {$x_dinb_gate + $l_out + $gap}]
    set x_vss [expr {$x_wen_gate + $l_out + $gap}]
    set n_right [expr {$x_vss + $cut + $enc}]
    set p_right [expr {$x_wbl_p + $cut + $enc}]

    # DIN: a via on the poly contact under the input PMOS
    set din_m1 [expr {[lindex $vdd_rail 1] + $m1_space}]
    set y_din_via [expr {$din_m1 + $endcap}]
    set y_din_cut [expr {$y_din_via + ($via - $cut) / 2.0}]
    set x_din_via [expr {[lindex $dout 0] - $m2_space - $via}]
    set x_din_cut [expr {$x_din_via + ($via - $cut) / 2.0}]

    # PMOS row
    set y_p [expr {[lindex $ntie 1] + $fet_tap}]
    set p_top [expr {$y_p + [dict get $out_p w]}]
    set in_cut [{*}$contact_y [dict get $in_p w]]
    set y_pair [snap [expr {max($y_din_cut + $cut + $to_diff,
                                $y_din_via + $via + $endcap + $m1_space + $endcap - $in_cut)}]]
    set pair_top [expr {$y_pair + [dict get $in_p w]}]

    # WEN contact over the input PMOS, its M3 line level with it
    set y_wen_cut [expr {$pair_top + $to_diff}]
    set wen_top [expr {$y_wen_cut + $cut}]
    set y_wen_via [expr {$wen_top - $endcap - $via}]

    # channel: the ENB track, with the stack gate contacts in it
    set y_enb [snap [expr {max($wen_top + $m1_space, $p_top + $to_diff + $cut / 2.0 - $via_pad / 2.0)}]]
    set y_gate_cut [expr {$y_enb + ($via_pad - $cut) / 2.0}]
    set enb_top [expr {$y_enb + $via_pad}]
    set y_dinb [expr {$enb_top + $m1_space}]
    set dinb_top [expr {$y_dinb + $cut}]

    # NMOS row, input NMOS and clamp along its top
    set y_n [snap [expr {max($p_top + [rule sub_surround] + [rule nwell_ndiff], $y_gate_cut + $cut + $to_diff)}]]
    set n_top [expr {$y_n + [dict get $out_n w]}]
    set y_pair_n [expr {$n_top - [dict get $in_n w]}]
    set y_clamp [expr {$n_top - [dict get $clamp w]}]
    set height [snap [expr {$n_top + $fet_tap + [lindex $ptie 1]}]]

    # Metal2 columns: ENB jumps the pair's drains right of DOUT, and the WEN
    # via stacks sit right of it and right of the PMOS stack
    set x_jumper [expr {$x_enb + ($cut - $via) / 2.0}]
    set x_wen_via1 [expr {$x_jumper + $via + $m2_space + $endcap}]
    set x_wen_via2 [snap [expr {max($x_wbl_p + $cut + $m1_space, [lindex $wbl 1] + $m2_space) + $endcap}]]

    return [dict create height $height pair_p $pair_p clamp_p $clamp_p stack_space $stack_space \
        x_pair $x_pair x_dinb $x_dinb x_supply $x_supply x_enb $x_enb x_din $x_din x_wen $x_wen \
        pair_right $pair_right x_p $x_p x_clamp $x_clamp x_n $x_n x_vdd $x_vdd x_wbl_p $x_wbl_p \
        x_wbl_cut $x_wbl_cut x_vss $x_vss x_enb_gate $x_enb_gate x_dinb_gate $x_dinb_gate \
        x_wen_gate $x_wen_gate n_right $n_right p_right $p_right \
        x_din_via $x_din_via x_din_cut $x_din_cut y_din_via $y_din_via y_din_cut $y_din_cut din_m1 $din_m1 \
        y_p $y_p p_top $p_top y_pair $y_pair pair_top $pair_top in_cut $in_cut \
        y_wen_cut $y_wen_cut y_wen_via $y_wen_via y_enb $y_enb y_gate_cut $y_gate_cut enb_top $enb_top \
        y_dinb $y_dinb dinb_top $dinb_top y_n $y_n n_top $n_top y_pair_n $y_pair_n y_clamp $y_clamp \
        x_jumper $x_jumper x_wen_via1 $x_wen_via1 x_wen_via2 $x_wen_via2]
}

proc esktile::wbl_driver_check {parameters} {
    set owner wbl_driver
    keys_check $owner [wbl_driver_defaults] $parameters
    rbl_column_frame_check $owner $parameters
    dict with parameters {}
    set cut [rule contact_size]
    set via [rule via_size]
    set endcap [rule via_endcap]
    set m1_space [rule metal_spacing]
    set m2_space [rule mmetal_spacing]
    set pad [expr {$cut + 2 * [rule diff_surround]}]

    foreach {key role} {in_p wbl_in_p in_n wbl_in_n out_p wbl_p out_n wbl_n clamp wbl_clamp} {
        set device [dict get $parameters $key]
        if {[catch {dict size $device}] || ![dict exists $device w] || ![dict exists $device l]} {
            error "$owner: $key = {$device} is not a dict of w and l"
        }
        length_check $owner "$role w" [dict get $device w] $pad "a contact inside the device"
        length_check $owner "$role l" [dict get $device l] [rule poly_width] Gat.a
    }
    foreach {first second} {in_p in_n out_p out_n out_p clamp} {
        set l1 [dict get $parameters $first l]
        set l2 [dict get $parameters $second l]
        if {abs($l1 - $l2) > 1e-9} {
            set roles {in_p wbl_in_p in_n wbl_in_n out_p wbl_p out_n wbl_n clamp wbl_clamp}
            error "$owner: periphery.[dict get $roles $first] l = $l1 and periphery.[dict get $roles $second] l = $l2\
                differ, and the cell draws both on one gate column"
        }
    }
    if {[llength $dout] != 2 || [lindex $dout 1] <= [lindex $dout 0]} {
        error "$owner: dout = {$dout} is not a span"
    }

    set layout [wbl_driver_layout $parameters]
    dict with layout {}

    # clamp and input NMOS under the top of the NMOS row, over the DINB track
    set w_n [dict get $out_n w]
    foreach {key role y w} [list clamp wbl_clamp $y_clamp [dict get $clamp w] in_n wbl_in_n $y_pair_n [dict get $in_n w]] {
        set pad_bottom [expr {$y + $w / 2.0 - $via / 2.0 - $endcap}]
        if {$pad_bottom < $dinb_top + $m1_space - 1e-9 || $w > $w_n + 1e-9} {
            set room [expr {min($w_n, 2 * ($n_top - $dinb_top - $m1_space - $endcap - $via / 2.0))}]
            error "$owner: periphery.$role w = $w is over the [format %.2f $room] um that the NMOS row holds over the DINB track"
        }
    }

    # columns inside the pitch and clear of DOUT
    set half [expr {[rule diff_spacing] / 2.0}]
    if {$n_right > $width - $half + 1e-9 || $p_right > $width - $half + 1e-9} {
        error "$owner: the stacks end at x = [format %.3f [expr {max($n_right, $p_right)}]], over the $width um pitch"
    }
    if {$x_din_via - $endcap < $m2_space / 2.0 - 1e-9} {
        error "$owner: DIN at x = [format %.3f $x_din_via] does not fit left of DOUT {$dout}"
    }
    if {$x_jumper < [lindex $dout 1] + $m2_space - 1e-9} {
        error "$owner: the ENB jumper at x = [format %.3f $x_jumper] is not a Metal2 space right of DOUT {$dout}"
    }
    if {$x_wen_via1 + $via + $endcap + $m1_space > $x_vdd - 1e-9} {
        error "$owner: the WEN via stack at x = [format %.3f $x_wen_via1] does not fit left of the PMOS stack"
    }
    if {$pair_right + [rule diff_spacing] > $x_p + 1e-9} {
        error "$owner: the input pair ends at x = [format %.3f $pair_right], too close to the stacks"
    }
    if {$stack_space < $pad - [dict get $out_p l] + [rule poly_spacing] - 1e-9} {
        error "$owner: the ENB and DINB gates are [format %.3f $stack_space] um apart, too close for the DINB contact between them"
    }
    if {$x_wen_via2 + $via + $endcap > $width - $m2_space / 2.0 + 1e-9} {
        error "$owner: the WEN via stack at x = [format %.3f $x_wen_via2] does not fit right of WBL"
    }
    return $parameters
}

proc esktile::wbl_driver_draw {parameters} {
    dict with parameters {}
    set layout [wbl_driver_layout $parameters]
    dict with layout {}

    set cut [rule contact_size]
    set enc [rule diff_surround]
    set via [rule via_size]
    set endcap [rule via_endcap]
    set poly_enc [rule poly_surround]
    set extension [rule gate_extension]
    set pad [expr {$cut + 2 * $poly_enc}]
    set well_tie [rule nwell_ntap]
    set l_in [dict get $in_p l]
    set l_out [dict get $out_p l]
    set w_in_n [dict get $in_n w]
    set w_p [dict get $out_p w]
    set w_n [dict get $out_n w]
    set w_clamp [dict get $clamp w]
    set y_pad [expr {$y_gate_cut - $poly_enc}]
    lassign $wbl wbl_left wbl_right

    begin

    # devices
    place $x_pair $y_pair $x_pair $y_pair
    matched_pair_draw [dict replace $pair_p poly_above [expr {$y_pair_n - $pair_top}]]
    place $x_pair $y_pair_n $x_pair $y_pair_n
    matched_pair_draw [dict replace $pair_p type n w $w_in_n]
    place $x_p $y_p $x_p $y_p
    access_stack_draw [dict create type p w $w_p lengths [list $l_out $l_out] gate_gap [rule diffcont_gate] \
        gate_space $stack_space poly_below $extension poly_above [expr {$y_n - $p_top}] contacts {1 1}]
    place $x_clamp $y_clamp $x_clamp $y_clamp
    access_stack_draw [dict replace $clamp_p poly_below [expr {max($extension, $y_clamp - $y_n)}]]
    place $x_n $y_n $x_n $y_n
    access_stack_draw [dict create type n w $w_n lengths [list $l_out $l_out] gate_gap [rule diffcont_gate] \
        gate_space [rule poly_spacing] poly_below [expr {$y_n - $y_pad}] poly_above $extension contacts {0 1}]

    set p_cut [expr {$y_p + [snap [expr {($w_p - $cut) / 2.0}]]}]
    set n_cut [expr {$y_n + [snap [expr {($w_n - $cut) / 2.0}]]}]
    set clamp_cut [expr {$y_clamp + [snap [expr {(max($w_clamp, $pad) - $cut) / 2.0}]]}]
    set pair_cut [expr {$y_pair + $in_cut}]
    set pair_n_cut [expr {$y_pair_n + [snap [expr {(max($w_in_n, $pad) - $cut) / 2.0}]]}]

    # VDD and VSS sources to their rails
    set vdd_top [lindex $vdd_rail 1]
    set vss_bottom [expr {$height + [lindex $vss_rail 0]}]
    rect m1 $x_supply $vdd_top [expr {$x_supply + $cut}] [expr {$pair_cut + $cut + $endcap}]
    rect m1 $x_vdd $vdd_top [expr {$x_vdd + $cut}] [expr {$p_cut + $cut + $endcap}]
    rect m1 $x_supply [expr {$pair_n_cut - $endcap}] [expr {$x_supply + $cut}] $vss_bottom
    rect m1 $x_vss [expr {$n_cut - $endcap}] [expr {$x_vss + $cut}] $vss_bottom

    # DIN: poly contact, via and Metal2 down to the bottom edge
    # The via sits on the contact, since the supply line right of it leaves
    # no room beside.
    set y_din_top [expr {$y_din_via + $via}]
    set x_din_right [expr {$x_din_via + $via}]
    rect poly [expr {$x_din_cut - $poly_enc}] [expr {$y_din_cut - $poly_enc}] \
        [expr {max($x_din_cut + $cut + $poly_enc, $x_din + $l_in)}] [expr {$y_din_cut + $cut + $poly_enc}]
    rect pc $x_din_cut $y_din_cut [expr {$x_din_cut + $cut}] [expr {$y_din_cut + $cut}]
    rect m1 $x_pair $din_m1 [expr {$x_din_right + $endcap}] [expr {$y_din_top + $endcap}]
    rect via1 $x_din_via $y_din_via $x_din_right $y_din_top
    set din_left [expr {$x_din_via - $endcap}]
    rect m2 $din_left 0 $x_din_right [expr {$y_din_top + $endcap}]

    # DINB: the pair's drains, the track over the ENB track, the stack gate contact
    rect m1 $x_dinb [expr {$pair_cut - $endcap}] [expr {$x_dinb + $cut}] [expr {$pair_n_cut + $cut + $endcap}]
    set x_dinb_cut [expr {$x_dinb_gate + $l_out - $pad + $poly_enc}]
    rect m1 $x_dinb $y_dinb [expr {$x_dinb_cut + $cut}] $dinb_top
    rect m1 $x_dinb_cut [expr {$y_gate_cut - $endcap}] [expr {$x_dinb_cut + $cut}] $dinb_top
    rect poly [expr {$x_dinb_gate + $l_out - $pad}] $y_pad [expr {$x_dinb_gate + $l_out}] [expr {$y_pad + $pad}]
    rect pc $x_dinb_cut $y_gate_cut [expr {$x_dinb_cut + $cut}] [expr {$y_gate_cut + $cut}]

    # ENB: the pair's drains joined on Metal2 over the DINB and WEN lines,
    # then the track to the through gate of MPU and MNC
    set x_jumper_right [expr {$x_jumper + $via}]
    set y_enb_via [expr {$y_enb + $endcap}]
    foreach y [list [expr {$pair_cut + ($cut - $via) / 2.0}] $y_enb_via [expr {$pair_n_cut + ($cut - $via) / 2.0}]] {
        rect m1 [expr {$x_jumper - $endcap}] [expr {$y - $endcap}] [expr {$x_jumper_right + $endcap}] [expr {$y + $via + $endcap}]
        rect via1 $x_jumper $y $x_jumper_right [expr {$y + $via}]
    }
    rect m2 $x_jumper [expr {$pair_cut + ($cut - $via) / 2.0 - $endcap}] $x_jumper_right \
        [expr {$pair_n_cut + ($cut + $via) / 2.0 + $endcap}]
    set x_enb_cut [expr {$x_enb_gate + $l_out - $pad + $poly_enc}]
    rect m1 [expr {$x_jumper - $endcap}] $y_enb [expr {$x_enb_cut + $cut + $endcap}] $enb_top
    rect poly [expr {$x_enb_gate + $l_out - $pad}] $y_pad [expr {$x_enb_gate + $l_out}] [expr {$y_pad + $pad}]
    rect pc $x_enb_cut $y_gate_cut [expr {$x_enb_cut + $cut}] [expr {$y_gate_cut + $cut}]

    # WEN: a via stack beside each gate contact, both on the Metal3 line
    set y_wen_top [expr {$y_wen_via + $via}]
    set m2_tall [snap [expr {[rule metal2_area] / ($via + 2 * $endcap)}]]
    set y_m2 [snap [expr {$y_wen_via + $via / 2.0 - $m2_tall / 2.0}]]
    set x_wen_cut [snap [expr {$x_wen + $l_in / 2.0 - $cut / 2.0}]]
    rect poly [expr {$x_wen_cut - $poly_enc}] [expr {$y_wen_cut - $poly_enc}] \
        [expr {$x_wen_cut + $cut + $poly_enc}] [expr {$y_wen_cut + $cut + $poly_enc}]
    rect pc $x_wen_cut $y_wen_cut [expr {$x_wen_cut + $cut}] [expr {$y_wen_cut + $cut}]
    rect m1 [expr {$x_wen_cut - $endcap}] $y_wen_cut $x_wen_via1 [expr {$y_wen_cut + $cut}]
    set x_stub_cut [expr {$x_wen_gate + $poly_enc}]
    rect poly $x_wen_gate $y_pad [expr {$x_wen_gate + $pad}] [expr {$y_pad + $pad}]
    rect pc $x_stub_cut $y_gate_cut [expr {$x_stub_cut + $cut}] [expr {$y_gate_cut + $cut}]
    rect m1 [expr {$x_stub_cut - $endcap}] $y_gate_cut [expr {$x_wen_via2 + $via + $endcap}] [expr {$y_gate_cut + $cut}]
    rect m1 [expr {$x_wen_via2 - $endcap}] [expr {$y_wen_via - $endcap}] [expr {$x_wen_via2 + $via + $endcap}] [expr {$y_gate_cut + $cut}]
    foreach x [list $x_wen_via1 $x_wen_via2] {
        rect m1 [expr {$x - $endcap}] [expr {$y_wen_via - $endcap}] [expr {$x + $via + $endcap}] [expr {$y_wen_top + $endcap}]
        rect via1 $x $y_wen_via [expr {$x + $via}] $y_wen_top
        rect m2 [expr {$x - $endcap}] $y_m2 [expr {$x + $via + $endcap}] [expr {$y_m2 + $m2_tall}]
        rect via2 $x $y_wen_via [expr {$x + $via}] $y_wen_top
    }
    rect m3 0 $y_wen_via $width $y_wen_top

    # WBL: the PMOS drain over to a via under WBL, and the shared NMOS drain straight up
    set y_wbl_via [expr {$p_cut + ($cut - $via) / 2.0}]
    rect m1 [expr {$wbl_left - $endcap}] [expr {$p_cut - $endcap}] [expr {$x_wbl_p + $cut}] [expr {$p_cut + $cut + $endcap}]
    rect m1 [expr {$wbl_left - $endcap}] [expr {$y_wbl_via - $endcap}] [expr {$wbl_right + $endcap}] [expr {$y_wbl_via + $via + $endcap}]
    rect via1 $wbl_left $y_wbl_via $wbl_right [expr {$y_wbl_via + $via}]
    set y_wbl_n [expr {$clamp_cut + ($cut - $via) / 2.0}]
    rect m1 [expr {$wbl_left - $endcap}] [expr {$y_wbl_n - $endcap}] [expr {$wbl_right + $endcap}] [expr {$y_wbl_n + $via + $endcap}]
    rect via1 $wbl_left $y_wbl_n $wbl_right [expr {$y_wbl_n + $via}]
    rect m2 $wbl_left [expr {$y_wbl_via - $endcap}] $wbl_right $height

    # VCC: the clamp source up to its Metal3 line
    set x_vcc [expr {$x_clamp + $enc + ($cut - $via) / 2.0}]
    set y_vcc [expr {$clamp_cut + ($cut - $via) / 2.0}]
    set y_vcc_m2 [snap [expr {$y_vcc + $via / 2.0 - $m2_tall / 2.0}]]
    rect m1 [expr {$x_vcc - $endcap}] [expr {$y_vcc - $endcap}] [expr {$x_vcc + $via + $endcap}] [expr {$y_vcc + $via + $endcap}]
    rect via1 $x_vcc $y_vcc [expr {$x_vcc + $via}] [expr {$y_vcc + $via}]
    rect m2 [expr {$x_vcc - $endcap}] $y_vcc_m2 [expr {$x_vcc + $via + $endcap}] [expr {$y_vcc_m2 + $m2_tall}]
    rect via2 $x_vcc $y_vcc [expr {$x_vcc + $via}] [expr {$y_vcc + $via}]
    rect m3 0 $y_vcc $width [expr {$y_vcc + $via}]

    # substrate ties and VSS rail on the top edge, as the sense inverter's bottom edge
    lassign $tie_cuts x1 y1 x2 y2
    rect psd 0 [expr {$height + [lindex $ptie 0]}] $width [expr {$height + [lindex $ptie 1]}]
    rect psc $x1 [expr {$height + $y1}] $x2 [expr {$height + $y2}]
    rect m1 0 $vss_bottom $width [expr {$height + [lindex $vss_rail 1]}]

    # n-well ties and VDD rail on the bottom edge
    rect nwell [expr {-$well_tie}] [expr {[lindex $ntie 0] - $well_tie}] [expr {$width + $well_tie}] [expr {$p_top + [rule sub_surround]}]
    rect nsd 0 [lindex $ntie 0] $width [lindex $ntie 1]
    rect nsc $x1 $y1 $x2 $y2
    rect m1 0 [lindex $vdd_rail 0] $width $vdd_top

    # ports, in netlist order
    pin DIN m2 $din_left 0 $x_din_right [expr {$y_din_top + $endcap}]
    pin WEN m3 0 $y_wen_via $width $y_wen_top
    pin WBL m2 $wbl_left [expr {$y_wbl_via - $endcap}] $wbl_right $height
    pin VCC m3 0 $y_vcc $width [expr {$y_vcc + $via}]
    pin VDD m1 0 [lindex $vdd_rail 0] $width $vdd_top
    pin VSS m1 0 $vss_bottom $width [expr {$height + [lindex $vss_rail 1]}]

    return [cell_close $width $height]
}
