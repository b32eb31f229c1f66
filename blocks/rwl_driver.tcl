# rwl_driver: the read word line driver at the left end of one array row

namespace eval esktile {}

# Devices are dicts {w l fingers} with w the total width. The rails, tie rows,
# n-well and tracks are spans {y1 y2} in the bit cell's frame.
proc esktile::rwl_driver_defaults {} {
    return {
        in_p {} in_n {} out_p {} out_n {}
        height {} vss_rail {} vdd_rail {} ptie_row {} ntie_row {} nwell {}
        vcc_track {} wwl_track {} rwl_track {} tie_inset {}
    }
}

proc esktile::rwl_driver_params {block} {
    set frame [cell_frame lcsram_bit {VSS VDD VCC WWL RWL} {nwell psd nsd psc}]
    set parameters [rwl_driver_defaults]
    set y_span {apply {{box} {list [esktile::snap [lindex $box 1]] [esktile::snap [lindex $box 3]]}}}
    lassign [dict get $frame abutment] left bottom right top
    dict set parameters height [snap [expr {$top - $bottom}]]
    foreach {key box} [list \
        vss_rail [dict get $frame port VSS] vdd_rail [dict get $frame port VDD] \
        vcc_track [dict get $frame port VCC] wwl_track [dict get $frame port WWL] \
        rwl_track [dict get $frame port RWL] ptie_row [dict get $frame layer psd] \
        ntie_row [dict get $frame layer nsd] nwell [dict get $frame layer nwell]] {
        dict set parameters $key [{*}$y_span $box]
    }
    dict set parameters tie_inset [snap [expr {[lindex [dict get $frame layer psc] 0] - $left}]]

    set rooms [rwl_driver_rooms $parameters]
    foreach {key role room} [list in_p rwl_in_p p in_n rwl_in_n n out_p rwl_out_p p out_n rwl_out_n n] {
        set size [dict get $block periphery $role]
        set fingers [expr {[dict exists $size fingers] ? [dict get $size fingers] : 1}]
        set w [dict get $size w]
        if {[string match out_* $key]} {
            set fingers [rwl_driver_fold $w $fingers [dict get $rooms $room]]
        }
        dict set parameters $key [dict create w $w l [dict get $size l] fingers $fingers]
    }
    return $parameters
}

# An output device wider than its row is folded into the fewest fingers that
# fit the row and land on the grid. Without such a count the check says why.
proc esktile::rwl_driver_fold {w fingers room} {
    set least [expr {max($fingers, int(ceil($w / $room - 1e-9)))}]
    set grid [rule grid]
    for {set count $least} {$w / $count >= $grid} {incr count} {
        set steps [expr {$w / $count / $grid}]
        if {abs($steps - round($steps)) < 1e-6} {
            return $count
        }
    }
    return $least
}

# Bottom of the NMOS row, top of the PMOS row and the widths they hold
proc esktile::rwl_driver_rooms {parameters} {
    dict with parameters {}
    set n_bottom [expr {[lindex $ptie_row 1] + [rule fet_tap]}]
    set p_top [expr {[lindex $ntie_row 0] - [rule fet_tap]}]
    set n [expr {[lindex $nwell 0] - [rule nwell_ndiff] - $n_bottom}]
    set p [expr {$p_top - [lindex $nwell 0] - [rule sub_surround]}]
    return [dict create n_bottom $n_bottom p_top $p_top n $n p $p]
}

proc esktile::rwl_driver_finger {device} {
    return [snap [expr {[dict get $device w] / [dict get $device fingers]}]]
}

# Heights between the rows: the RWL_IN pad on the input gate, then the X bar
# that joins the output gates, each with its poly contact
proc esktile::rwl_driver_rows {parameters} {
    dict with parameters {}
    set rooms [rwl_driver_rooms $parameters]
    set n_bottom [dict get $rooms n_bottom]
    set p_top [dict get $rooms p_top]
    set cut [rule contact_size]
    set pad [expr {$cut + 2 * [rule poly_surround]}]

    set n_top [expr {$n_bottom + max([dict get $in_n w], [rwl_driver_finger $out_n])}]
    set p_bottom [expr {$p_top - max([dict get $in_p w], [rwl_driver_finger $out_p])}]
    set vss_top [expr {$n_bottom + [snap [expr {([dict get $in_n w] - $cut) / 2.0}]] + $cut + [rule metal_surround]}]
    set tab [expr {max($n_top + [rule diff_poly_space], $n_top + [rule polycont_diff] - [rule poly_surround],
                       $vss_top + [rule metal_spacing])}]
    set bar [expr {$tab + $pad + max([rule poly_spacing], [rule metal_spacing])}]
    return [dict create n_bottom $n_bottom n_top $n_top p_top $p_top p_bottom $p_bottom \
        tab $tab bar $bar bar_top [expr {$bar + $pad}]]
}

proc esktile::rwl_driver_check {parameters} {
    set owner rwl_driver
    keys_check $owner [rwl_driver_defaults] $parameters
    dict with parameters {}

    foreach key {vss_rail vdd_rail ptie_row ntie_row nwell vcc_track wwl_track rwl_track} {
        set span [dict get $parameters $key]
        if {[llength $span] != 2 || ![string is double -strict [lindex $span 0]]
                || ![string is double -strict [lindex $span 1]] || [lindex $span 1] <= [lindex $span 0]} {
            error "$owner: $key = {$span} is not a span {y1 y2}"
        }
    }
    length_check $owner height $height [rule grid]
    length_check $owner tie_inset $tie_inset 0

    # devices, each finger with a contact inside it
    set narrowest [expr {[rule contact_size] + 2 * [rule diff_surround]}]
    foreach key {in_p in_n out_p out_n} {
        set device [dict get $parameters $key]
        if {[catch {dict size $device}] || ![dict exists $device w] || ![dict exists $device l]
                || ![dict exists $device fingers]} {
            error "$owner: $key = {$device} is not a dict of w, l and fingers"
        }
        set fingers [dict get $device fingers]
        if {![string is integer -strict $fingers] || $fingers < 1} {
            error "$owner: $key.fingers = $fingers is not a positive whole number"
        }
        set w [dict get $device w]
        if {![string is double -strict $w]} {
            error "$owner: $key.w = $w is not a number"
        }
        length_check $owner "$key.w per finger" [expr {$w / $fingers}] $narrowest \
            "the narrowest this cell draws with a contact inside the device"
        length_check $owner $key.l [dict get $device l] [rule poly_width] Gat.a
    }
    foreach key {in_p in_n} {
        if {[dict get $parameters $key fingers] != 1} {
            error "$owner: $key has [dict get $parameters $key fingers] fingers, and the input pair is drawn as one gate"
        }
    }
    foreach {first second} {in_p in_n out_p out_n} {
        set l1 [dict get $parameters $first l]
        set l2 [dict get $parameters $second l]
        if {abs($l1 - $l2) > 1e-9} {
            error "$owner: $first.l = $l1 and $second.l = $l2 differ, and the cell draws both on one gate column"
        }
    }

    # rows between the rails and the n-well
    set rooms [rwl_driver_rooms $parameters]
    foreach {key room label} {in_n n NMOS out_n n NMOS in_p p PMOS out_p p PMOS} {
        set w [rwl_driver_finger [dict get $parameters $key]]
        set most [dict get $rooms $room]
        if {$w > $most + 1e-9} {
            error "$owner: $key.w per finger = $w is over the [format %.2f $most] um that the $label row holds"
        }
    }
    set rows [rwl_driver_rows $parameters]
    set least [expr {[dict get $rows bar_top] + [rule diff_poly_space]}]
    if {[dict get $rows p_bottom] < $least - 1e-9} {
        error "$owner: the PMOS row starts at [format %.3f [dict get $rows p_bottom]] um, under the\
            [format %.3f $least] um that the RWL_IN pad and the X bar below it need"
    }
    return $parameters
}

proc esktile::rwl_driver_draw {parameters} {
    dict with parameters {}

    set cut [rule contact_size]
    set enc [rule diff_surround]
    set poly_enc [rule poly_surround]
    set m1_end [rule metal_surround]
    set endcap [rule gate_extension]
    set diff_space [rule diff_spacing]
    set via [rule via_size]
    set via_end [rule via_endcap]
    set half [expr {$diff_space / 2.0}]
    set pad [expr {$cut + 2 * $poly_enc}]
    set rows [rwl_driver_rows $parameters]
    dict with rows {}

    # input pair, one gate column
    set gap_in [expr {max([lindex [strip_gap_minimum [dict get $in_p w] 1] 0],
                          [lindex [strip_gap_minimum [dict get $in_n w] 1] 0])}]
    set l_in [dict get $in_p l]
    set y_pi [expr {$p_top - [dict get $in_p w]}]
    set mpi [access_stack_check [dict create type p w [dict get $in_p w] lengths [list $l_in] gate_gap $gap_in \
        gate_space [rule poly_spacing] poly_below $endcap poly_above $endcap contacts {1 1}]]
    set mni [access_stack_check [dict create type n w [dict get $in_n w] lengths [list $l_in] gate_gap $gap_in \
        gate_space [rule poly_spacing] poly_below $endcap poly_above [expr {$y_pi - $n_bottom - [dict get $in_n w]}] \
        contacts {1 1}]]
    set input [access_stack_layout $mpi]
    lassign [lmap x [dict get $input contact_x] {expr {$half + $x}}] x_x x_in
    set x_gate_in [expr {$half + [dict get $input gate_x]}]
    set in_right [expr {$half + [lindex [dict get $input diffusion] 2]}]
    set y_pi_cut [expr {$y_pi + [dict get $input contact_y]}]
    set y_ni_cut [expr {$n_bottom + [dict get [access_stack_layout $mni] contact_y]}]

    # output pull-up, sharing the VDD contact of MPI where the strips are as wide
    set gap_out [expr {max([lindex [strip_gap_minimum [rwl_driver_finger $out_p] 1] 0],
                           [lindex [strip_gap_minimum [rwl_driver_finger $out_n] 1] 0])}]
    set l_out [dict get $out_p l]
    set w_po [rwl_driver_finger $out_p]
    set y_po [expr {$p_top - $w_po}]
    set mpo [folded_device_check [dict create type p w $w_po l $l_out fingers [dict get $out_p fingers] \
        gate_gap $gap_out poly_below [expr {$y_po - $bar}] poly_above $endcap]]
    if {abs($w_po - [dict get $in_p w]) < 1e-9} {
        set x_po [expr {$in_right - 2 * $enc - $cut}]
    } else {
        set x_po [expr {$in_right + $diff_space}]
    }
    set pull_up [folded_device_layout $mpo]
    set pitch [expr {$cut + 2 * $gap_out + $l_out}]

    # output pull-down on the pull-up's gate columns, a diffusion space after MNI
    set w_no [rwl_driver_finger $out_n]
    set mno [folded_device_check [dict create type n w $w_no l $l_out fingers [dict get $out_n fingers] \
        gate_gap $gap_out poly_below $endcap poly_above [expr {$bar_top - $n_bottom - $w_no}]]]
    set x_no $x_po
    while {$x_no < $in_right + $diff_space - 1e-9} {
        set x_no [expr {$x_no + $pitch}]
    }
    set pull_down [folded_device_layout $mno]

    set po_slots [lmap x [dict get $pull_up contact_x] {expr {$x_po + $x}}]
    set no_slots [lmap x [dict get $pull_down contact_x] {expr {$x_no + $x}}]
    set gate_x [lsort -real -unique [concat \
        [lmap x [dict get $pull_up gate_x] {snap [expr {$x_po + $x}]}] \
        [lmap x [dict get $pull_down gate_x] {snap [expr {$x_no + $x}]}]]]
    set y_po_cut [expr {$y_po + [dict get $pull_up contact_y]}]
    set y_no_cut [expr {$n_bottom + [dict get $pull_down contact_y]}]
    set width [snap [expr {max($x_po + [lindex [dict get $pull_up diffusion] 2],
                               $x_no + [lindex [dict get $pull_down diffusion] 2]) + $half}]]

    set x_pad [snap [expr {[lindex $gate_x 0] + $l_out / 2.0 - $cut / 2.0}]]
    set y_pad [expr {$bar + $poly_enc}]
    set y_tab [expr {$tab + $poly_enc}]

    begin

    # devices
    foreach {kind device x y} [list \
        access_stack $mpi $half $y_pi access_stack $mni $half $n_bottom \
        folded_device $mpo $x_po $y_po folded_device $mno $x_no $n_bottom] {
        place $x $y $x $y
        ${kind}_draw $device
    }

    # RWL_IN pad and X bar
    # The input gate has X's Metal1 line on its left, so its pad sits on a tab
    # under MPI's VDD contact, where no Metal1 crosses between the rows.
    rect poly $x_gate_in $tab [expr {$x_in + $cut + $poly_enc}] [expr {$tab + $pad}]
    rect pc $x_in $y_tab [expr {$x_in + $cut}] [expr {$y_tab + $cut}]
    rect poly [expr {min([lindex $gate_x 0], $x_pad - $poly_enc)}] $bar [expr {[lindex $gate_x end] + $l_out}] $bar_top
    rect pc $x_pad $y_pad [expr {$x_pad + $cut}] [expr {$y_pad + $cut}]

    # X: both input drains and the bar contact
    rect m1 $x_x [expr {$y_ni_cut - $m1_end}] [expr {$x_x + $cut}] [expr {$y_pi_cut + $cut + $m1_end}]
    rect m1 $x_x $y_pad [expr {$x_pad + $cut + $m1_end}] [expr {$y_pad + $cut}]

    # VSS and VDD contacts to their rails
    set y_vss [lindex $vss_rail 1]
    set y_vdd [lindex $vdd_rail 0]
    rect m1 $x_in $y_vss [expr {$x_in + $cut}] [expr {$y_ni_cut + $cut + $m1_end}]
    foreach x [concat [list $x_in] [lmap {source drain} $po_slots {set source}]] {
        rect m1 $x [expr {$y_po_cut - $m1_end}] [expr {$x + $cut}] $y_vdd
    }

    # RWL_IN: pad contact up to the input half of the RWL track
    lassign $rwl_track y_track y_track_top
    set x_via [expr {$x_in + ($cut - $via) / 2.0}]
    set y_via [expr {$y_tab + ($cut - $via) / 2.0}]
    rect m1 [expr {$x_in - $poly_enc}] $tab [expr {$x_in + $cut + $poly_enc}] [expr {$tab + $pad}]
    rect via1 $x_via $y_via [expr {$x_via + $via}] [expr {$y_via + $via}]
    rect m2 $x_via [expr {$y_via - $via_end}] [expr {$x_via + $via}] [expr {$y_track_top + $via_end}]
    rect via2 $x_via $y_track [expr {$x_via + $via}] $y_track_top
    set in_end [expr {$x_via + $via + $via_end}]
    rect m3 0 $y_track $in_end $y_track_top

    # RWL: pull-up drains on the track, pull-down drains up to it on Metal2
    set rwl_x {}
    foreach {source drain} $po_slots {
        if {$drain eq ""} continue
        set x [expr {$drain + ($cut - $via) / 2.0}]
        lappend rwl_x $x
        rect m1 [expr {$x - $via_end}] [expr {min($y_po_cut, $y_track) - $via_end}] \
            [expr {$x + $via + $via_end}] [expr {max($y_po_cut + $cut, $y_track_top) + $via_end}]
        rect via1 $x $y_track [expr {$x + $via}] $y_track_top
        rect via2 $x $y_track [expr {$x + $via}] $y_track_top
    }
    set m1_side [expr {max($via + 2 * $via_end, sqrt([rule metal1_area]))}]
    foreach {source drain} $no_slots {
        if {$drain eq ""} continue
        set x [expr {$drain + ($cut - $via) / 2.0}]
        set y [expr {$y_no_cut + ($cut - $via) / 2.0}]
        lappend rwl_x $x
        set margin [snap [expr {($m1_side - $via) / 2.0}]]
        rect m1 [expr {$x - $margin}] [expr {$y - $margin}] [expr {$x + $via + $margin}] [expr {$y + $via + $margin}]
        rect via1 $x $y [expr {$x + $via}] [expr {$y + $via}]
        rect m2 $x [expr {$y - $via_end}] [expr {$x + $via}] $y_track_top
    }
    set rwl_x [lsort -real $rwl_x]
    rect m2 [expr {[lindex $rwl_x 0] - $via_end}] $y_track [expr {[lindex $rwl_x end] + $via + $via_end}] $y_track_top
    set out_start [expr {[lindex $rwl_x 0] - $via_end}]
    rect m3 $out_start $y_track $width $y_track_top

    # VCC: pull-down sources straight up to the VCC track
    lassign $vcc_track y_vcc y_vcc_top
    set m2_tall [snap [expr {max($y_vcc_top - $y_vcc + 2 * $via_end, [rule metal2_area] / ($via + 2 * $via_end))}]]
    set y_m2 [snap [expr {($y_vcc + $y_vcc_top - $m2_tall) / 2.0}]]
    foreach {source drain} $no_slots {
        set x [expr {$source + ($cut - $via) / 2.0}]
        rect m1 [expr {$x - $via_end}] [expr {min($y_no_cut, $y_vcc) - $via_end}] \
            [expr {$x + $via + $via_end}] [expr {max($y_no_cut + $cut, $y_vcc_top) + $via_end}]
        rect via1 $x $y_vcc [expr {$x + $via}] $y_vcc_top
        rect m2 [expr {$x - $via_end}] $y_m2 [expr {$x + $via + $via_end}] [expr {$y_m2 + $m2_tall}]
        rect via2 $x $y_vcc [expr {$x + $via}] $y_vcc_top
    }
    rect m3 0 $y_vcc $width $y_vcc_top

    # ties, rails and n-well, on the leaf's spans
    # The n-tie row runs to both edges to meet the strip's, so the well
    # reaches past them by the tie enclosure.
    set well_tie [rule nwell_ntap]
    set well_edge [expr {max($well_tie, [rule sub_surround] - $half)}]
    lassign $ptie_row y1 y2
    rect psd 0 $y1 $width $y2
    set y [expr {($y1 + $y2 - $cut) / 2.0}]
    rect psc $tie_inset $y [expr {$width - $tie_inset}] [expr {$y + $cut}]
    rect m1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]
    lassign $ntie_row y1 y2
    rect nwell [expr {-$well_edge}] [lindex $nwell 0] [expr {$width + $well_edge}] [lindex $nwell 1]
    rect nsd 0 $y1 $width $y2
    set y [expr {($y1 + $y2 - $cut) / 2.0}]
    rect nsc $tie_inset $y [expr {$width - $tie_inset}] [expr {$y + $cut}]
    rect m1 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]

    # ports, in netlist order
    pin RWL_IN m3 0 $y_track $in_end $y_track_top
    pin RWL m3 $out_start $y_track $width $y_track_top
    pin VCC m3 0 $y_vcc $width $y_vcc_top
    pin VDD m1 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]
    pin VSS m1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]

    variable origin
    lassign $origin ox oy
    property FIXED_BBOX [format "%.3f %.3f %.3f %.3f" $ox $oy [expr {$ox + $width}] [expr {$oy + $height}]]

    finish
    return [list 0 0 $width $height]
}
