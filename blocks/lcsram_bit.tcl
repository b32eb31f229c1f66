# lcsram_bit: six-transistor leakage-controlled SRAM cell, drawn with shared diffusion

namespace eval esktile {}

proc esktile::lcsram_bit_defaults {} {
    return {wn1 0.15 ln1 0.13 wn2 0.15 ln2 0.13 wp 0.30 lp 0.13 ww 0.50 lw 0.50 wr 0.60 lr 0.13 mn1_source VSS ties 1 devices 1}
}

# Sizes from a checked block dict
proc esktile::lcsram_bit_params {block} {
    set parameters [lcsram_bit_defaults]
    foreach {role w l} {pull_down_n1 wn1 ln1 pull_down_n2 wn2 ln2 pull_up wp lp write ww lw read wr lr} {
        dict set parameters $w [dict get $block devices $role w]
        dict set parameters $l [dict get $block devices $role l]
    }
    dict set parameters mn1_source [dict get $block mn1_source]
    return $parameters
}

proc esktile::lcsram_bit_check {parameters} {
    keys_check lcsram_bit [lcsram_bit_defaults] $parameters
    dict with parameters {}

    if {$devices ni {0 1}} {
        error "lcsram_bit: devices = $devices is not 0 or 1"
    }
    if {$mn1_source ni {VSS WWL}} {
        error "lcsram_bit: mn1_source = $mn1_source is not VSS or WWL"
    }

    # The latch pair shares two straight gate columns.
    foreach {name length} [list pull_down_n1 $ln1 pull_down_n2 $ln2] {
        if {abs($length - $lp) > 1e-9} {
            error "lcsram_bit: $name.l = $length and pull_up.l = $lp differ, and the cell draws both on one gate column"
        }
    }
    foreach {name value} [list pull_up.w $wp write.w $ww read.w $wr] {
        if {$value < 0.30 - 1e-9} {
            error "lcsram_bit: $name = $value is under 0.30 um, the narrowest this cell draws with a contact inside the device"
        }
    }
    # MW continues MN1's diffusion from the N1 contact, whose gap to MN1's
    # gate leaves no room for a step down.
    if {$wn1 > $ww + 1e-9} {
        error "lcsram_bit: pull_down_n1.w = $wn1 is over write.w = $ww, and MW continues MN1's diffusion"
    }
    # With MN1's source on VSS the two pull-downs share a strip, which can step
    # only between two widths that each hold a whole contact.
    if {$mn1_source eq "VSS" && abs($wn1 - $wn2) > 1e-9 && min($wn1, $wn2) < 0.30 - 1e-9} {
        error "lcsram_bit: pull_down_n1.w = $wn1 and pull_down_n2.w = $wn2 differ, and on a shared VSS contact both must be at least 0.30 um, the height of a contact"
    }
    return $parameters
}

proc esktile::lcsram_bit_draw {parameters} {
    dict with parameters {}

    set cut [rule contact_size]
    set enc [rule diff_surround]
    set gate_gap [rule diffcont_gate]
    set endcap [rule gate_extension]
    set diff_space [rule diff_spacing]
    set poly_space [rule poly_spacing]
    set pc_diff [rule polycont_diff]
    set nwell_p [rule sub_surround]
    set nwell_n [rule nwell_ndiff]
    set nwell_tap [rule nwell_ntap]
    set fet_tap [rule fet_tap]
    set m1_space [rule metal_spacing]
    set m2_space [rule mmetal_spacing]
    set half [expr {$diff_space / 2.0}]
    set tap [expr {$cut + 2 * $enc}]
    set length $ln1

    # Where the pull-down is narrower than its contact pads or than MW, that
    # diffusion stands out beside the latch gates and must keep the poly spacing.
    set narrow [expr {min($wn1, $wn2)}]
    set latch_gap [lindex [strip_gap_minimum $narrow 1] 0]
    if {$wn1 < $ww - 1e-9} {
        set latch_gap [expr {max($latch_gap, $enc + [rule diff_poly_space])}]
    }

    # rows, bottom to top
    # Without ties the VSS rail is a minimum metal1 line on the edge.
    set m1_min [rule metal1_width]
    set y_n [expr {$ties ? $tap / 2.0 + $fet_tap : $m1_min / 2.0 + $m1_space + 0.05 - (max($narrow, $tap) - $cut) / 2.0}]
    set h_n [expr {max($wn1, $wn2, $tap)}]
    set n_top [expr {$y_n + max($h_n, $ww, $wr)}]
    set y_pc1 [expr {$y_n + $h_n + $pc_diff}]
    set y_pc2 [expr {$y_pc1 + $cut + 2 * $enc + $poly_space}]
    set y_p [expr {max($y_pc2 + $cut + $pc_diff, $n_top + $nwell_n + $nwell_p)}]
    set y_pcut [snap [expr {$y_p + $wp / 2.0 - $cut / 2.0}]]
    # each latch contact centred on its own device, and a shared VSS contact on the narrower
    set y_ncut1 [snap [expr {$y_n + (max($wn1, $tap) - $cut) / 2.0}]]
    set y_ncut2 [snap [expr {$y_n + (max($wn2, $tap) - $cut) / 2.0}]]
    set y_vcut [snap [expr {$y_n + (max($narrow, $tap) - $cut) / 2.0}]]
    set y_wcut [snap [expr {$y_n + $ww / 2.0 - $cut / 2.0}]]
    set y_rcut [snap [expr {$y_n + $wr / 2.0 - $cut / 2.0}]]
    set y_read [expr {$y_n + $wr + $pc_diff}]
    # Keep the WWL pad Gat.d below the PMOS strip, whose N1 end is only 0.04 um
    # to its left. Following the PMOS contact row would lift the pad beside
    # the strip once the pull-up is wider than 0.30 um.
    set y_wwl [expr {min($y_pcut - $m1_space - 0.11, $y_p - [rule diff_poly_space] - 0.15)}]
    set y_ntap [expr {max($y_p + $wp + $fet_tap, $y_p + $wp + $diff_space)}]
    set height [expr {$ties ? $y_ntap + $tap / 2.0 : $y_p + $wp + $half}]

    # latch pairs, with a poly contact and its spacing between the two gates
    set split [expr {$mn1_source eq "WWL"}]
    set pair_space [expr {$cut + max($enc + $poly_space, 2 * $latch_gap)}]
    if {$split} {
        # MN2's VSS contact and MN1's WWL contact, with a diffusion break between them
        set pair_space [expr {2 * ($latch_gap + $cut + $enc) + $diff_space}]
    }
    set nmos_pair [matched_pair_check [dict create type n w [list $wn2 $wn1] l $length gate_gap $latch_gap \
        gate_space $pair_space poly_below $endcap poly_above [expr {$y_p - $y_n - max($wn1, $wn2)}] contacts {1 1 1}]]
    set pmos_pair [matched_pair_check [dict replace $nmos_pair type p w $wp l $lp poly_above $endcap]]
    set latch [matched_pair_layout $nmos_pair]
    set latch_strips [list matched_pair $nmos_pair $half $y_n]
    if {$split} {
        foreach name {mn2 mn1} width [list $wn2 $wn1] {
            set $name [access_stack_check [dict create type n w $width lengths [list $length] gate_gap $latch_gap \
                gate_space $poly_space poly_below $endcap poly_above [expr {$y_p - $y_n - $width}] contacts {1 1}]]
        }
        set mn2_right [lindex [dict get [access_stack_layout $mn2] diffusion] 2]
        set latch_strips [list access_stack $mn2 $half $y_n \
            access_stack $mn1 [expr {$half + $mn2_right + $diff_space}] $y_n]
        set y_vcut $y_ncut2
    }

    # columns, left to right
    lassign [lmap x [dict get $latch contact_x] {expr {$half + $x}}] x_n2 x_mid x_n1
    lassign [lmap x [dict get $latch gate_x] {expr {$half + $x}}] poly_b poly_a
    set x_vss $x_mid
    if {$split} {
        set x_vss [expr {$poly_b + $length + $latch_gap}]
        set x_source [expr {$poly_a - $latch_gap - $cut}]
    }
    set x_pc1 [expr {$poly_b + $length}]
    set x_pc2 [expr {$poly_a - $cut}]
    set poly_w [expr {$x_n1 + $cut + $gate_gap}]
    set x_wwl [snap [expr {max($poly_w + $lw / 2.0, $x_n1 + $cut + $m1_space + 0.15)}]]
    set x_wbl [snap [expr {max($poly_w + $lw + $gate_gap, $x_wwl + 0.13 + $m2_space + 0.10 - $cut / 2.0)}]]

    # MW continues the NMOS strip from the N1 contact of the latch pair.
    set w_left [expr {$x_n1 - $enc}]
    set write_stack [access_stack_check [dict create type n w $ww lengths [list $lw] \
        gate_gap [list $gate_gap [expr {$x_wbl - $poly_w - $lw}]] gate_space $poly_space \
        poly_below $endcap poly_above [expr {$y_wwl + 0.15 - $y_n - $ww}] contacts {0 1}]]
    set w_right [expr {$w_left + [lindex [dict get [access_stack_layout $write_stack] diffusion] 2]}]

    set r_left [expr {$w_right + $diff_space}]
    set read_stack [access_stack_check [dict create type n w $wr lengths [list $lr] gate_gap $gate_gap \
        gate_space $poly_space poly_below $endcap poly_above $endcap contacts {1 1}]]
    set read [access_stack_layout $read_stack]
    lassign [lmap x [dict get $read contact_x] {expr {$r_left + $x}}] x_rbl x_vcc
    set poly_r [expr {$r_left + [lindex [dict get $read gate_x] 0]}]
    set x_read [snap [expr {$poly_r + $lr / 2.0}]]
    set r_right [expr {$r_left + [lindex [dict get $read diffusion] 2]}]
    set width [expr {$r_right + $half}]

    set strips [list \
        {*}$latch_strips \
        matched_pair $pmos_pair $half $y_p \
        access_stack $write_stack $w_left $y_n \
        access_stack $read_stack $r_left $y_n]
    set poly_cuts [list \
        [list $x_pc1 $y_pc1 [expr {$x_pc1 + $cut}] [expr {$y_pc1 + $cut}]] \
        [list $x_pc2 $y_pc2 [expr {$x_pc2 + $cut}] [expr {$y_pc2 + $cut}]] \
        [list [expr {$x_wwl - 0.08}] [expr {$y_wwl - 0.08}] [expr {$x_wwl + 0.08}] [expr {$y_wwl + 0.08}]] \
        [list [expr {$x_read - 0.08}] $y_read [expr {$x_read + 0.08}] [expr {$y_read + $cut}]]]

    begin
    if {$devices} {
        # strips
        foreach {kind device x y} $strips {
            place $x $y $x $y
            ${kind}_draw $device
        }

        # gate contacts: cross-coupling, WWL above MW, read gate above MR
        rect poly [expr {$x_pc1 - $enc}] [expr {$y_pc1 - $enc}] [expr {$x_pc1 + $cut + $enc}] [expr {$y_pc1 + $cut + $enc}]
        rect poly [expr {$x_pc2 - $enc}] [expr {$y_pc2 - $enc}] [expr {$poly_a + $enc}] [expr {$y_pc2 + $cut + $enc}]
        set pad_left [expr {min($poly_w, $x_wwl - 0.15)}]
        set pad_right [expr {max($poly_w + $lw, $x_wwl + 0.15)}]
        rect poly $pad_left [expr {$y_wwl - 0.15}] $pad_right [expr {$y_wwl + 0.15}]
        rect poly [expr {$x_read - 0.15}] [expr {$y_read - $enc}] [expr {$x_read + 0.15}] [expr {$y_read + $cut + $enc}]
        foreach box $poly_cuts {
            rect pc {*}$box
        }
    } else {
        # Paint metal1 where each contact would be, so that the metal of the
        # wire-only cell is the metal of the full cell.
        foreach {kind device x y} $strips {
            foreach box [dict get [${kind}_layout $device] contacts] {
                lassign $box x1 y1 x2 y2
                rect m1 [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
            }
        }
        foreach box $poly_cuts {
            rect m1 {*}$box
        }
    }

    # storage nodes on metal1
    rect m1 $x_n2 [expr {$y_ncut2 - 0.05}] [expr {$x_n2 + $cut}] [expr {$y_pcut + $cut + 0.05}]
    rect m1 $x_n1 [expr {$y_ncut1 - 0.05}] [expr {$x_n1 + $cut}] [expr {$y_pcut + $cut + 0.05}]
    rect m1 [expr {$x_pc1 - 0.05}] $y_pc1 [expr {$x_n1 + $cut}] [expr {$y_pc1 + $cut}]
    rect m1 $x_n2 $y_pc2 [expr {$poly_a + 0.05}] [expr {$y_pc2 + $cut}]
    rect m1 $x_n1 $y_pcut [expr {$x_read + 0.08}] [expr {$y_pcut + $cut}]
    rect m1 [expr {$x_read - 0.08}] [expr {$y_read - 0.05}] [expr {$x_read + 0.08}] [expr {$y_pcut + $cut}]

    # pull-down source to the VSS rail
    rect m1 [expr {$x_vss - 0.05}] 0 [expr {$x_vss + $cut + 0.05}] [expr {$y_vcut + $cut}]

    # RWL: pull-up sources up to metal3
    set y_rwl [expr {$y_pcut + 0.08}]
    rect m1 [expr {$x_mid - 0.07}] [expr {$y_pcut - 0.03}] [expr {$x_mid + $cut + 0.07}] [expr {$y_pcut + 0.30}]
    rect via1 [expr {$x_mid - 0.02}] [expr {$y_pcut - 0.02}] [expr {$x_mid + 0.18}] [expr {$y_pcut + 0.18}]
    rect m2 [expr {$x_mid - 0.11}] [expr {$y_pcut - 0.11}] [expr {$x_mid + 0.27}] [expr {$y_rwl + 0.21}]
    rect via2 [expr {$x_mid - 0.02}] $y_rwl [expr {$x_mid + 0.18}] [expr {$y_rwl + 0.20}]
    rect m3 0 $y_rwl $width [expr {$y_rwl + 0.20}]

    # WWL: write gate up to metal3
    rect m1 [expr {$x_wwl - 0.15}] [expr {$y_wwl - 0.21}] [expr {$x_wwl + 0.15}] [expr {$y_wwl + 0.11}]
    rect via1 [expr {$x_wwl - 0.10}] [expr {$y_wwl - 0.10}] [expr {$x_wwl + 0.10}] [expr {$y_wwl + 0.10}]
    rect m2 [expr {$x_wwl - 0.13}] [expr {$y_wwl - 0.36}] [expr {$x_wwl + 0.13}] [expr {$y_wwl + 0.20}]
    rect via2 [expr {$x_wwl - 0.10}] [expr {$y_wwl - 0.10}] [expr {$x_wwl + 0.10}] [expr {$y_wwl + 0.10}]
    rect m3 0 [expr {$y_wwl - 0.10}] $width [expr {$y_wwl + 0.10}]

    # MN1 source to the WWL via stack on metal2
    if {$split} {
        # MN1's source joins the metal2 of the WWL gate stack and has no via2 of
        # its own, because a via2 above the contact would come within the metal2
        # spacing of the RWL pad once the pull-up is narrower than about 0.65 um.
        # The via1 sits low on the contact so that its pad keeps the metal1
        # spacing to the N1 line above, and the pad is widened to the M1.d area.
        set y_top [expr {$y_pc1 - $m1_space}]
        rect m1 [expr {$x_source - 0.115}] [expr {min($y_top - 0.21, $y_ncut1)}] [expr {$x_source + 0.315}] $y_top
        rect via1 [expr {$x_source - 0.02}] [expr {$y_top - 0.205}] [expr {$x_source + 0.18}] [expr {$y_top - 0.005}]
        rect m2 [expr {$x_source - 0.065}] [expr {$y_top - 0.205}] [expr {$x_wwl + 0.13}] [expr {$y_top - 0.005}]
        rect m2 [expr {$x_wwl - 0.13}] [expr {$y_top - 0.205}] [expr {$x_wwl + 0.13}] [expr {$y_wwl - 0.36}]
    }

    # bit lines on metal2
    foreach x [list $x_wbl $x_rbl] y [list $y_wcut $y_rcut] {
        rect m1 [expr {$x - 0.05}] [expr {$y - 0.12}] [expr {$x + $cut + 0.05}] [expr {$y + 0.23}]
        rect via1 [expr {$x - 0.02}] [expr {$y - 0.02}] [expr {$x + 0.18}] [expr {$y + 0.18}]
        rect m2 [expr {$x - 0.02}] 0 [expr {$x + 0.18}] $height
    }

    # VCC: read source up to metal3
    rect m1 [expr {$x_vcc - 0.05}] [expr {$y_rcut - 0.12}] [expr {$x_vcc + $cut + 0.05}] [expr {$y_rcut + 0.23}]
    rect via1 [expr {$x_vcc - 0.02}] [expr {$y_rcut - 0.02}] [expr {$x_vcc + 0.18}] [expr {$y_rcut + 0.18}]
    rect m2 [expr {$x_vcc - 0.11}] [expr {$y_rcut - 0.11}] $width [expr {$y_rcut + 0.27}]
    rect via2 [expr {$x_vcc - 0.02}] [expr {$y_rcut - 0.02}] [expr {$x_vcc + 0.18}] [expr {$y_rcut + 0.18}]
    rect m3 0 [expr {$y_rcut - 0.02}] $width [expr {$y_rcut + 0.18}]

    # ties along the rails, half in this cell and half in its mirrored neighbour
    if {$ties} {
        rect psd 0 [expr {-$tap / 2.0}] $width [expr {$tap / 2.0}]
        rect psc 0.25 [expr {-$cut / 2.0}] [expr {$width - 0.25}] [expr {$cut / 2.0}]
        rect m1 0 -0.12 $width 0.12
        set y_mid [expr {$y_ntap + $tap / 2.0}]
        rect nwell [expr {$half - $nwell_p}] [expr {$y_p - $nwell_p}] $width [expr {$y_ntap + $tap + $nwell_tap}]
        # The n-tie keeps the well's tie enclosure from both edges, so the
        # pSD that Magic fills between two facing ties is never a sliver.
        rect nsd $nwell_tap $y_ntap [expr {$width - $nwell_tap}] [expr {$y_ntap + $tap}]
        rect nsc [expr {$nwell_tap + $enc}] [expr {$y_mid - $cut / 2.0}] [expr {$width - $nwell_tap - 0.15}] [expr {$y_mid + $cut / 2.0}]
        rect m1 0 [expr {$y_mid - 0.12}] $width [expr {$y_mid + 0.12}]
    } else {
        rect m1 0 [expr {-$m1_min / 2.0}] $width [expr {$m1_min / 2.0}]
        rect nwell [expr {$half - $nwell_p}] [expr {$y_p - $nwell_p}] $width [expr {$height + $nwell_p}]
    }

    # ports, in netlist order
    pin WBL m2 [expr {$x_wbl - 0.02}] 0 [expr {$x_wbl + 0.18}] $height
    pin WWL m3 0 [expr {$y_wwl - 0.10}] $width [expr {$y_wwl + 0.10}]
    pin RBL m2 [expr {$x_rbl - 0.02}] 0 [expr {$x_rbl + 0.18}] $height
    pin RWL m3 0 $y_rwl $width [expr {$y_rwl + 0.20}]
    pin VCC m3 0 [expr {$y_rcut - 0.02}] $width [expr {$y_rcut + 0.18}]
    if {$ties} {
        pin VDD m1 0 [expr {$y_mid - 0.12}] $width [expr {$y_mid + 0.12}]
        pin VSS m1 0 -0.12 $width 0.12
    } else {
        pin VSS m1 0 [expr {-$m1_min / 2.0}] $width [expr {$m1_min / 2.0}]
    }

    # abutment box: the cell pitch, with the shared ties on its edges
    return [cell_close $width $height]
}
