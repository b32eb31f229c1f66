# rbl_precharge: the read bit line's precharge device under one column of the array

namespace eval esktile {}

# Width, bit lines, rails and tie rows of the drawn bit cell. Rails and tie
# rows are spans {y1 y2} about an edge at y = 0, and tie_cuts is the leaf's
# substrate contact row {x1 y1 x2 y2}.
proc esktile::rbl_column_frame {} {
    set leaf [cell_frame lcsram_bit {WBL RBL VSS VDD} {psd nsd psc}]
    lassign [dict get $leaf abutment] left bottom right top
    set x_span {apply {{box left} {list [expr {[lindex $box 0] - $left}] [expr {[lindex $box 2] - $left}]}}}
    set y_span {apply {{box edge} {list [expr {[lindex $box 1] - $edge}] [expr {[lindex $box 3] - $edge}]}}}

    set frame [dict create width [snap [expr {$right - $left}]]]
    foreach name {WBL RBL} {
        dict set frame [string tolower $name] [lmap x [{*}$x_span [dict get $leaf port $name] $left] {snap $x}]
    }
    foreach {key box edge} [list \
        vss_rail [dict get $leaf port VSS] $bottom \
        vdd_rail [dict get $leaf port VDD] $top \
        ptie [dict get $leaf layer psd] $bottom \
        ntie [dict get $leaf layer nsd] $top] {
        dict set frame $key [lmap y [{*}$y_span $box $edge] {snap $y}]
    }
    lassign [dict get $leaf layer psc] x1 y1 x2 y2
    dict set frame tie_cuts [lmap value [list [expr {$x1 - $left}] [expr {$y1 - $bottom}] \
        [expr {$x2 - $left}] [expr {$y2 - $bottom}]] {snap $value}]
    return $frame
}

# Spans and boxes of the frame that a column cell needs
proc esktile::rbl_column_frame_check {owner parameters} {
    dict with parameters {}
    length_check $owner width $width [rule grid]
    foreach key {wbl rbl vss_rail vdd_rail ptie ntie} {
        set span [dict get $parameters $key]
        if {[llength $span] != 2 || ![string is double -strict [lindex $span 0]]
                || ![string is double -strict [lindex $span 1]] || [lindex $span 1] <= [lindex $span 0]} {
            error "$owner: $key = $span is not a span"
        }
    }
    foreach key {vss_rail vdd_rail ptie ntie} {
        lassign [dict get $parameters $key] y1 y2
        if {abs($y1 + $y2) > 1e-9} {
            error "$owner: $key = {$y1 $y2} is not centred on the edge"
        }
    }
    if {[lindex $wbl 1] + [rule mmetal_spacing] > [lindex $rbl 0] + 1e-9} {
        error "$owner: RBL {$rbl} is not a Metal2 space to the right of WBL {$wbl}"
    }
    lassign $tie_cuts x1 y1 x2 y2
    if {[llength $tie_cuts] != 4 || $x2 <= $x1 || $y2 <= $y1} {
        error "$owner: tie_cuts = $tie_cuts is not a box"
    }
}

proc esktile::rbl_precharge_defaults {} {
    return {
        w 1.00 l 0.13
        width 4.03 wbl {2.655 2.855} rbl {3.165 3.365}
        vss_rail {-0.12 0.12} vdd_rail {-0.12 0.12} ptie {-0.15 0.15} ntie {-0.15 0.15}
        tie_cuts {0.25 -0.08 3.78 0.08}
    }
}

proc esktile::rbl_precharge_params {block} {
    if {[dict exists $block periphery precharge fingers] && [dict get $block periphery precharge fingers] != 1} {
        error "rbl_precharge: periphery.precharge has [dict get $block periphery precharge fingers] fingers, and the cell draws 1"
    }
    set parameters [dict merge [rbl_precharge_defaults] [rbl_column_frame]]
    dict set parameters w [dict get $block periphery precharge w]
    dict set parameters l [dict get $block periphery precharge l]
    return $parameters
}

# Where everything goes, in um from the lower left corner of the pitch.
# The drain contact sits under RBL and the source to its left, under WBL,
# where only Metal1 runs. The gate contact and its via stack to PCHN sit
# right of RBL, a Metal2 space from it.
proc esktile::rbl_precharge_layout {parameters} {
    dict with parameters {}
    set cut [rule contact_size]
    set enc [rule diff_surround]
    set via [rule via_size]
    set endcap [rule via_endcap]
    set pad [expr {$cut + 2 * $endcap}]

    # rows, bottom to top
    set y_p [expr {[lindex $ntie 1] + [rule fet_tap]}]
    set p_top [expr {$y_p + $w}]
    set y_cut [expr {$p_top + [rule polycont_diff]}]
    set y_stack [expr {$y_cut + $cut / 2.0}]
    # Via pads are a contact pad wide and as tall as the metal's least area needs.
    set grid [rule grid]
    set m1_half [snap [expr {max($via / 2.0 + $endcap, ceil([rule metal1_area] / $pad / 2.0 / $grid - 1e-6) * $grid)}]]
    set m2_half [snap [expr {max($via / 2.0 + $endcap, ceil([rule metal2_area] / $pad / 2.0 / $grid - 1e-6) * $grid)}]]
    set well_top [expr {$p_top + [rule sub_surround]}]
    set height [snap [expr {max($well_top + [rule nwell_ptap] + [lindex $ptie 1],
                               $y_stack + $m1_half + [rule metal_spacing] + [lindex $vss_rail 1],
                               $y_cut + $cut + $enc + [rule diff_poly_space] + [lindex $ptie 1])}]]

    # columns, left to right
    set stack [access_stack_check [dict create type p w $w lengths [list $l] gate_gap [rule diffcont_gate] \
        gate_space [rule poly_spacing] poly_below [rule gate_extension] poly_above [rule gate_extension] contacts {1 1}]]
    set strip [access_stack_layout $stack]
    set x_drain [snap [expr {([lindex $rbl 0] + [lindex $rbl 1] - $cut) / 2.0}]]
    set x_strip [snap [expr {$x_drain - [lindex [dict get $strip contact_x] 1]}]]
    set x_source [expr {$x_strip + [lindex [dict get $strip contact_x] 0]}]
    set x_gate [expr {$x_strip + [lindex [dict get $strip gate_x] 0]}]
    set drain_m1 [list [expr {$x_drain - $endcap}] [expr {$x_drain + $cut + $endcap}]]
    set x_stack [snap [expr {max([lindex $rbl 1] + [rule mmetal_spacing], [lindex $drain_m1 1] + [rule metal_spacing]) + $pad / 2.0}]]

    return [dict create height $height stack $stack \
        x_strip $x_strip strip_right [expr {$x_strip + [lindex [dict get $strip diffusion] 2]}] \
        x_source $x_source x_drain $x_drain x_gate $x_gate x_stack $x_stack drain_m1 $drain_m1 \
        y_p $y_p y_cut $y_cut y_stack $y_stack m1_half $m1_half m2_half $m2_half well_top $well_top \
        pad $pad]
}

proc esktile::rbl_precharge_check {parameters} {
    set owner rbl_precharge
    keys_check $owner [rbl_precharge_defaults] $parameters
    rbl_column_frame_check $owner $parameters
    dict with parameters {}
    length_check $owner w $w [expr {[rule contact_size] + 2 * [rule diff_surround]}] "a contact inside the device"
    length_check $owner l $l [rule poly_width] Gat.a

    set layout [rbl_precharge_layout $parameters]
    dict with layout {}
    set half [expr {[rule diff_spacing] / 2.0}]
    if {$x_strip < $half - 1e-9} {
        error "$owner: the device starts at x = [format %.3f $x_strip], under half a diffusion space from the left edge"
    }
    # A mirrored neighbour meets the right edge.
    if {$x_stack + $pad / 2.0 > $width - [rule mmetal_spacing] / 2.0 + 1e-9
            || $strip_right > $width - $half + 1e-9} {
        error "$owner: the device and the PCHN via stack do not fit right of RBL in a $width um pitch"
    }
    return $parameters
}

proc esktile::rbl_precharge_draw {parameters} {
    dict with parameters {}
    set layout [rbl_precharge_layout $parameters]
    dict with layout {}

    set cut [rule contact_size]
    set enc [rule diff_surround]
    set via [rule via_size]
    set endcap [rule via_endcap]
    set well_tie [rule nwell_ntap]
    set contact_bottom [expr {$y_p + $enc}]
    set contact_top [expr {$y_p + $w - $enc}]
    lassign $rbl rbl_left rbl_right

    begin

    # device, with its contacts the height of the strip
    place $x_strip $y_p $x_strip $y_p
    access_stack_draw $stack
    foreach x [list $x_source $x_drain] {
        rect pdc $x $contact_bottom [expr {$x + $cut}] $contact_top
    }

    # VDD source down to the rail
    rect m1 $x_source [lindex $vdd_rail 1] [expr {$x_source + $cut}] [expr {$contact_top + $endcap}]

    # drain up to RBL
    set y_drain [expr {($contact_bottom + $contact_top - $via) / 2.0}]
    rect m1 [lindex $drain_m1 0] [expr {$contact_bottom - $endcap}] [lindex $drain_m1 1] [expr {$contact_top + $endcap}]
    rect via1 $rbl_left $y_drain $rbl_right [expr {$y_drain + $via}]
    rect m2 $rbl_left 0 $rbl_right $height

    # gate contact and via stack up to PCHN
    set x_cut [expr {$x_stack - $cut / 2.0}]
    set x_via [expr {$x_stack - $via / 2.0}]
    set y_via [expr {$y_stack - $via / 2.0}]
    rect poly $x_gate [expr {$y_cut - $enc}] [expr {$x_cut + $cut + $enc}] [expr {$y_cut + $cut + $enc}]
    rect pc $x_cut $y_cut [expr {$x_cut + $cut}] [expr {$y_cut + $cut}]
    rect m1 [expr {$x_stack - $pad / 2.0}] [expr {$y_stack - $m1_half}] [expr {$x_stack + $pad / 2.0}] [expr {$y_stack + $m1_half}]
    rect via1 $x_via $y_via [expr {$x_via + $via}] [expr {$y_via + $via}]
    rect m2 [expr {$x_stack - $pad / 2.0}] [expr {$y_stack - $m2_half}] [expr {$x_stack + $pad / 2.0}] [expr {$y_stack + $m2_half}]
    rect via2 $x_via $y_via [expr {$x_via + $via}] [expr {$y_via + $via}]
    rect m3 0 $y_via $width [expr {$y_via + $via}]

    # substrate ties and VSS rail on the top edge, as the leaf's bottom edge
    lassign $tie_cuts x1 y1 x2 y2
    rect psd 0 [expr {$height + [lindex $ptie 0]}] $width [expr {$height + [lindex $ptie 1]}]
    rect psc $x1 [expr {$height - $y2}] $x2 [expr {$height - $y1}]
    rect m1 0 [expr {$height + [lindex $vss_rail 0]}] $width [expr {$height + [lindex $vss_rail 1]}]

    # n-well ties and VDD rail on the bottom edge, shared with the sense inverter
    rect nwell [expr {-$well_tie}] [expr {[lindex $ntie 0] - $well_tie}] [expr {$width + $well_tie}] $well_top
    rect nsd 0 [lindex $ntie 0] $width [lindex $ntie 1]
    rect nsc $x1 $y1 $x2 $y2
    rect m1 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]

    # ports, in netlist order
    pin RBL m2 $rbl_left 0 $rbl_right $height
    pin PCHN m3 0 $y_via $width [expr {$y_via + $via}]
    pin VDD m1 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]
    pin VSS m1 0 [expr {$height + [lindex $vss_rail 0]}] $width [expr {$height + [lindex $vss_rail 1]}]

    return [cell_close $width $height]
}
