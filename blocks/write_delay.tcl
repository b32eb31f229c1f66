# write_delay: the even chain of inverters from WEN to WR

namespace eval esktile {}

# Rails and tie rows are spans {y1 y2} about their edge, VSS at y = 0 and VDD
# at y = height.
proc esktile::write_delay_defaults {} {
    return {
        stages 8 wp 0.50 lp 0.13 wn 0.30 ln 0.13
        height 3.78 vss_rail {-0.12 0.12} vdd_rail {-0.12 0.12} ptie {-0.15 0.15} ntie {-0.15 0.15}
        tie_inset 0.25
    }
}

proc esktile::write_delay_params {block} {
    set periphery [dict get $block periphery]
    foreach role {delay_p delay_n} {
        set fingers [expr {[dict exists $periphery $role fingers] ? [dict get $periphery $role fingers] : 1}]
        if {$fingers != 1} {
            error "write_delay: periphery.$role has $fingers fingers, and the cell draws one"
        }
    }
    set parameters [write_delay_defaults]
    dict set parameters stages [dict get $block write_delay stages]
    dict set parameters wp [dict get $periphery delay_p w]
    dict set parameters lp [dict get $periphery delay_p l]
    dict set parameters wn [dict get $periphery delay_n w]
    dict set parameters ln [dict get $periphery delay_n l]
    return $parameters
}

# Where everything goes, in um from the lower left corner. Each stage is its
# own NMOS and PMOS strip, source on the left, one gate column, drain on the
# right. The NMOS row stands on the substrate ties and the PMOS row hangs
# from the n-well ties, with the well edge halfway up.
#
# Between the rows, each drain runs right on Metal1 at y_cut to a poly
# contact over the next stage's source column, where no source metal reaches.
# WEN drops from Metal3 onto the first such contact and WR leaves the last
# drain on Metal2, both through vias at the same height.
proc esktile::write_delay_layout {parameters} {
    dict with parameters {}
    set cut [rule contact_size]
    set enc [rule diff_surround]
    set via [rule via_size]
    set via_end [rule via_endcap]
    set pad [expr {$cut + 2 * $enc}]
    set source_end [expr {$enc - [rule metal_surround]}]
    set via_margin [expr {($via - $cut) / 2.0 + $via_end}]

    # rows, bottom to top
    set well_bottom [snap [expr {$height / 2.0}]]
    set y_n [expr {[lindex $ptie 1] + [rule fet_tap]}]
    set p_top [expr {$height + [lindex $ntie 0] - [rule fet_tap]}]
    set n_limit [expr {$well_bottom - [rule nwell_ndiff]}]
    set p_limit [expr {$well_bottom + [rule sub_surround]}]
    set below [expr {$via_margin + [rule metal_spacing] - $source_end}]
    set above [expr {$cut + $via_margin + [rule metal_spacing] - $source_end}]
    set y_cut [snap [expr {($n_limit + $below + $p_limit - $above) / 2.0}]]
    set n_room [expr {min($n_limit, $y_cut - $below) - $y_n}]
    set p_room [expr {$p_top - max($p_limit, $y_cut + $above)}]
    set n_height [expr {max($wn, $pad)}]
    set p_height [expr {max($wp, $pad)}]
    set n_top [expr {$y_n + $n_height}]
    set y_p [expr {$p_top - $p_height}]
    set tab_bottom [expr {$y_cut - [rule poly_surround]}]
    set tab_top [expr {$y_cut + $cut + [rule poly_surround]}]

    # columns
    # The drains of both strips line up, so the shorter gate gets the wider
    # gap on its drain side.
    set gap [expr {max([lindex [strip_gap_minimum $wn 1] 0], [lindex [strip_gap_minimum $wp 1] 0])}]
    set l_most [expr {max($ln, $lp)}]
    set pull_down [dict create type n w $wn lengths [list $ln] gate_gap [list $gap [snap [expr {$gap + $l_most - $ln}]]] \
        gate_space [rule poly_spacing] poly_below [rule gate_extension] poly_above [snap [expr {$tab_top - $y_n - $wn}]] \
        contacts {1 1}]
    set pull_up [dict create type p w $wp lengths [list $lp] gate_gap [list $gap [snap [expr {$gap + $l_most - $lp}]]] \
        gate_space [rule poly_spacing] poly_below [snap [expr {$y_p - $tab_bottom}]] poly_above [rule gate_extension] \
        contacts {1 1}]
    set strip [access_stack_layout $pull_down]
    set half [expr {[rule diff_spacing] / 2.0}]
    set pitch [snap [expr {[lindex [dict get $strip diffusion] 2] + 2 * $half}]]
    lassign [dict get $strip contact_x] source drain
    set gate [dict get $strip gate_x]

    return [dict create width [snap [expr {$stages * $pitch}]] pitch $pitch half $half \
        x_source [expr {$half + $source}] x_drain [expr {$half + $drain}] x_gate [expr {$half + $gate}] \
        pull_down $pull_down pull_up $pull_up y_n $y_n n_top $n_top y_p $y_p p_top $p_top \
        n_room $n_room p_room $p_room well_bottom $well_bottom y_cut $y_cut tab_bottom $tab_bottom tab_top $tab_top \
        y_via [expr {$y_cut + ($cut - $via) / 2.0}]]
}

proc esktile::write_delay_check {parameters} {
    set owner write_delay
    keys_check $owner [write_delay_defaults] $parameters
    dict with parameters {}

    if {![string is integer -strict $stages] || $stages < 2 || $stages % 2} {
        error "$owner: write_delay.stages = $stages is not an even whole number of at least 2"
    }
    length_check $owner height $height [rule grid]
    length_check $owner tie_inset $tie_inset 0
    foreach key {vss_rail vdd_rail ptie ntie} {
        set span [dict get $parameters $key]
        if {[llength $span] != 2 || ![string is double -strict [lindex $span 0]]
                || ![string is double -strict [lindex $span 1]] || [lindex $span 1] <= [lindex $span 0]} {
            error "$owner: $key = {$span} is not a span {y1 y2}"
        }
    }
    length_check $owner delay_p.w $wp [rule diff_width] Act.a
    length_check $owner delay_n.w $wn [rule diff_width] Act.a
    length_check $owner delay_p.l $lp [rule poly_width] Gat.a
    length_check $owner delay_n.l $ln [rule poly_width] Gat.a

    set layout [write_delay_layout $parameters]
    foreach {key w room label} [list delay_n.w $wn [dict get $layout n_room] NMOS delay_p.w $wp [dict get $layout p_room] PMOS] {
        if {$w > $room + 1e-9} {
            error "$owner: $key = $w is over the [format %.2f $room] um that the $label row of the\
                $height um cell holds"
        }
    }
    foreach {role device} [list pull_down access_stack pull_up access_stack] {
        ${device}_check [dict get $layout $role]
    }
    return $parameters
}

proc esktile::write_delay_draw {parameters} {
    dict with parameters {}
    set layout [write_delay_layout $parameters]
    dict with layout {}

    set cut [rule contact_size]
    set enc [rule diff_surround]
    set poly_enc [rule poly_surround]
    set m1_end [rule metal_surround]
    set via [rule via_size]
    set via_end [rule via_endcap]
    set pad [expr {$cut + 2 * $enc}]
    set y_vss [lindex $vss_rail 1]
    set y_vdd [expr {$height + [lindex $vdd_rail 0]}]
    set l_tab [expr {min($ln, $lp)}]
    set m1_pad [expr {$via + 2 * $via_end}]

    begin

    for {set stage 0} {$stage < $stages} {incr stage} {
        set offset [expr {$stage * $pitch}]
        set x_s [expr {$offset + $x_source}]
        set x_d [expr {$offset + $x_drain}]

        # devices, with contacts the height of a strip wider than a pad
        place [expr {$offset + $half}] $y_n [expr {$offset + $half}] $y_n
        access_stack_draw $pull_down
        place [expr {$offset + $half}] $y_p [expr {$offset + $half}] $y_p
        access_stack_draw $pull_up
        foreach {w y contact} [list $wn $y_n ndc $wp $y_p pdc] {
            if {$w > $pad + 1e-9} {
                foreach x [list $x_s $x_d] {
                    rect $contact $x [expr {$y + $enc}] [expr {$x + $cut}] [expr {$y + $w - $enc}]
                }
            }
        }

        # sources to their rails, drains joined
        rect m1 $x_s $y_vss [expr {$x_s + $cut}] [expr {$n_top - $enc + $m1_end}]
        rect m1 $x_s [expr {$y_p + $enc - $m1_end}] [expr {$x_s + $cut}] $y_vdd
        rect m1 $x_d [expr {$y_n + $enc - $m1_end}] [expr {$x_d + $cut}] [expr {$p_top - $enc + $m1_end}]

        # gate tab and contact over the source column
        rect poly [expr {$x_s - $poly_enc}] $tab_bottom [expr {$offset + $x_gate + $l_tab}] $tab_top
        rect pc $x_s $y_cut [expr {$x_s + $cut}] [expr {$y_cut + $cut}]

        # this drain to the next gate contact
        if {$stage < $stages - 1} {
            rect m1 $x_d $y_cut [expr {$x_s + $pitch + $cut + $m1_end}] [expr {$y_cut + $cut}]
        }
    }

    # WEN: Metal3 across the cell, down to the first gate contact
    # The Metal2 between the stacked vias is taller than the vias so that it
    # meets the minimum Metal2 area.
    set x_wen [expr {$x_source + ($cut - $via) / 2.0}]
    set m2_tall [snap [expr {max($m1_pad, [rule metal2_area] / $m1_pad)}]]
    set y_m2 [snap [expr {$y_via + $via / 2.0 - $m2_tall / 2.0}]]
    rect m1 [expr {$x_wen - $via_end}] [expr {$y_via - $via_end}] [expr {$x_wen + $via + $via_end}] [expr {$y_via + $via + $via_end}]
    rect via1 $x_wen $y_via [expr {$x_wen + $via}] [expr {$y_via + $via}]
    rect m2 [expr {$x_wen - $via_end}] $y_m2 [expr {$x_wen + $via + $via_end}] [expr {$y_m2 + $m2_tall}]
    rect via2 $x_wen $y_via [expr {$x_wen + $via}] [expr {$y_via + $via}]
    rect m3 0 $y_via $width [expr {$y_via + $via}]

    # WR: the last drain up to the top edge on Metal2
    set x_wr [expr {($stages - 1) * $pitch + $x_drain + ($cut - $via) / 2.0}]
    rect m1 [expr {$x_wr - $via_end}] [expr {$y_via - $via_end}] [expr {$x_wr + $via + $via_end}] [expr {$y_via + $via + $via_end}]
    rect via1 $x_wr $y_via [expr {$x_wr + $via}] [expr {$y_via + $via}]
    rect m2 $x_wr [expr {$y_via - $via_end}] [expr {$x_wr + $via}] $height

    # substrate ties and VSS rail on the bottom edge
    set y_tie [expr {-$cut / 2.0}]
    rect psd 0 [lindex $ptie 0] $width [lindex $ptie 1]
    rect psc $tie_inset $y_tie [expr {$width - $tie_inset}] [expr {$y_tie + $cut}]
    rect m1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]

    # n-well ties and VDD rail on the top edge
    set well_tie [rule nwell_ntap]
    rect nwell [expr {-$well_tie}] $well_bottom [expr {$width + $well_tie}] [expr {$height + [lindex $ntie 1] + $well_tie}]
    rect nsd 0 [expr {$height + [lindex $ntie 0]}] $width [expr {$height + [lindex $ntie 1]}]
    rect nsc $tie_inset [expr {$height + $y_tie}] [expr {$width - $tie_inset}] [expr {$height + $y_tie + $cut}]
    rect m1 0 $y_vdd $width [expr {$height + [lindex $vdd_rail 1]}]

    # ports, in netlist order
    pin WEN m3 0 $y_via $width [expr {$y_via + $via}]
    pin WR m2 $x_wr [expr {$y_via - $via_end}] [expr {$x_wr + $via}] $height
    pin VDD m1 0 $y_vdd $width [expr {$height + [lindex $vdd_rail 1]}]
    pin VSS m1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]

    return [cell_close $width $height]
}
