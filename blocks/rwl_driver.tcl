# rwl_driver: the read word line driver at the left end of one array row,
# and the word_driver generator it shares with wwl_driver

namespace eval esktile {}

# Devices are dicts {w l fingers} with w the total width. The rails, tie rows,
# n-well and tracks are spans {y1 y2} in the bit cell's frame. input, output
# and source name a pin and the span it sits on. write is empty for an
# inverter first stage, or names the strobe pin, the row pin and its track
# for an AOI21 first stage. A track named nowhere is kept free of Metal3.
# with_pull_up 0 leaves the output pull-up out, in the same footprint.
proc esktile::word_driver_defaults {} {
    return {
        in_p {} in_n {} wr_p {} wr_n {} out_p {} out_n {}
        height {} vss_rail {} vdd_rail {} ptie_row {} ntie_row {} nwell {}
        vcc_track {} wwl_track {} rwl_track {} tie_inset {}
        input {} output {} source {} write {} with_pull_up 1
    }
}

proc esktile::rwl_driver_defaults {} {
    return [dict merge [word_driver_defaults] {
        input {RWL_IN rwl_track} output {RWL rwl_track} source {VCC vcc_track} write {WR WWL wwl_track}
    }]
}

# The leaf's spans, and the devices of ROLES from the block's periphery
proc esktile::word_driver_params {defaults block roles} {
    set frame [cell_frame lcsram_bit {VSS VDD VCC WWL RWL} {nwell psd nsd psc}]
    set parameters $defaults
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

    set rooms [word_driver_rooms $parameters]
    foreach {key role} $roles {
        set size [dict get $block periphery $role]
        set fingers [expr {[dict exists $size fingers] ? [dict get $size fingers] : 1}]
        set w [dict get $size w]
        if {[string match out_* $key]} {
            set room [dict get $rooms [expr {$key eq "out_p" ? "p" : "n"}]]
            set fingers [word_driver_fold $w $fingers $room]
        }
        dict set parameters $key [dict create w $w l [dict get $size l] fingers $fingers]
    }
    return $parameters
}

proc esktile::rwl_driver_params {block} {
    return [word_driver_params [rwl_driver_defaults] $block {
        in_p rwl_in_p in_n rwl_in_n wr_p rwl_wr_p wr_n rwl_wr_n out_p rwl_out_p out_n rwl_out_n
    }]
}

# An output device wider than its row is folded into the fewest fingers that
# fit the row and land on the grid. Without such a count the check says why.
proc esktile::word_driver_fold {w fingers room} {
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
proc esktile::word_driver_rooms {parameters} {
    dict with parameters {}
    set n_bottom [expr {[lindex $ptie_row 1] + [rule fet_tap]}]
    set p_top [expr {[lindex $ntie_row 0] - [rule fet_tap]}]
    set n [expr {[lindex $nwell 0] - [rule nwell_ndiff] - $n_bottom}]
    set p [expr {$p_top - [lindex $nwell 0] - [rule sub_surround]}]
    return [dict create n_bottom $n_bottom p_top $p_top n $n p $p]
}

proc esktile::word_driver_finger {device} {
    return [snap [expr {[dict get $device w] / [dict get $device fingers]}]]
}

proc esktile::word_driver_inputs {parameters} {
    return [expr {[llength [dict get $parameters write]] ? {in_p in_n wr_p wr_n} : {in_p in_n}}]
}

# Heights between the rows: the input pads, then the X bar that joins the
# output gates, each with its poly contact
proc esktile::word_driver_rows {parameters} {
    dict with parameters {}
    set rooms [word_driver_rooms $parameters]
    set n_bottom [dict get $rooms n_bottom]
    set p_top [dict get $rooms p_top]
    set cut [rule contact_size]
    set pad [expr {$cut + 2 * [rule poly_surround]}]

    set n_top [expr {$n_bottom + max([dict get $in_n w], [word_driver_finger $out_n])}]
    set p_bottom [expr {$p_top - max([dict get $in_p w], [word_driver_finger $out_p])}]
    set vss_top [expr {$n_bottom + [snap [expr {([dict get $in_n w] - $cut) / 2.0}]] + $cut + [rule metal_surround]}]
    set tab [expr {max($n_top + [rule diff_poly_space], $n_top + [rule polycont_diff] - [rule poly_surround],
                       $vss_top + [rule metal_spacing])}]
    set bar [expr {$tab + $pad + max([rule poly_spacing], [rule metal_spacing])}]
    return [dict create n_bottom $n_bottom n_top $n_top p_top $p_top p_bottom $p_bottom \
        tab $tab bar $bar bar_top [expr {$bar + $pad}]]
}

# Side of the square Metal1 pad under a via1 or on a poly contact
proc esktile::word_driver_pad_side {} {
    set via [rule via_size]
    return [snap [expr {max($via + 2 * [rule via_endcap], sqrt([rule metal1_area]),
                            [rule contact_size] + 2 * [rule poly_surround])}]]
}

# Columns of the AOI21 stage: contacts c0..c3 and gates g0 (WWL), g1 (WR) and
# g2 (RWL_IN), and the centre of the WR line. The WR pad sits between the WWL
# pad and X's contact, so the gate gap grows until it fits; empty if it never does.
proc esktile::word_driver_aoi_columns {parameters} {
    set cut [rule contact_size]
    set enc [rule diff_surround]
    set l [dict get $parameters in_n l]
    set half [expr {[rule diff_spacing] / 2.0}]
    set side [word_driver_pad_side]
    set m1_space [rule metal_spacing]
    set poly_space [rule poly_spacing]
    set w [expr {min([dict get $parameters in_n w], [dict get $parameters in_p w])}]
    set grid [rule grid]
    for {set gap [lindex [strip_gap_minimum $w 1] 0]} {$gap < 1.0} {set gap [snap [expr {$gap + $grid}]]} {
        set pitch [expr {$cut + 2 * $gap + $l}]
        set c0 [expr {$half + $enc}]
        set contacts [lmap k {0 1 2 3} {snap [expr {$c0 + $k * $pitch}]}]
        set gates [lmap c [lrange $contacts 0 2] {snap [expr {$c + $cut + $gap}]}]
        lassign $contacts - - c2
        lassign $gates g0 g1 g2
        set wwl_center [expr {$g0 + $l / 2.0}]
        set wr_center [snap [expr {max($wwl_center + $side + max($m1_space, $poly_space),
                                        $g0 + $l + $poly_space + $side / 2.0)}]]
        if {$wr_center + $side / 2.0 + $m1_space <= $c2 + 1e-9
                && $wr_center + $side / 2.0 + $poly_space <= $g2 + 1e-9
                && $wr_center - $side / 2.0 < $g1 + $l - 1e-9 && $wr_center + $side / 2.0 > $g1 + 1e-9
                && $wwl_center + $side / 2.0 + $poly_space <= $g1 + 1e-9} {
            return [dict create gap $gap pitch $pitch contacts $contacts gates $gates \
                wwl_center $wwl_center wr_center $wr_center]
        }
    }
    return {}
}

proc esktile::word_driver_check {owner parameters} {
    keys_check $owner [word_driver_defaults] $parameters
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

    # pins and the spans they sit on
    foreach {key spans} {input {vcc_track wwl_track rwl_track} output {vcc_track wwl_track rwl_track}
                         source {vcc_track vss_rail}} {
        set value [dict get $parameters $key]
        if {[llength $value] != 2 || [lindex $value 1] ni $spans} {
            error "$owner: $key = {$value} is not a pin name and one of [join $spans {, }]"
        }
    }
    if {$with_pull_up ni {0 1}} {
        error "$owner: with_pull_up = $with_pull_up is not 0 or 1"
    }
    if {[llength $write] ni {0 3} || ([llength $write] == 3 && [lindex $write 2] ni {vcc_track wwl_track rwl_track})} {
        error "$owner: write = {$write} is not empty or a strobe pin, a row pin and its track"
    }
    set used [list [lindex $output 1] [lindex $source 1]]
    if {[llength $write]} {
        lappend used [lindex $write 2]
    }
    if {[lindex $input 1] ne [lindex $output 1] && [lindex $input 1] in $used} {
        error "$owner: the input's [lindex $input 1] is taken by another pin"
    }
    if {[llength [lsort -unique $used]] != [llength $used]} {
        error "$owner: output, source and write pins share a track ({$used})"
    }

    # devices, each finger with a contact inside it
    set narrowest [expr {[rule contact_size] + 2 * [rule diff_surround]}]
    set inputs [word_driver_inputs $parameters]
    foreach key [concat $inputs out_p out_n] {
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
    foreach key $inputs {
        if {[dict get $parameters $key fingers] != 1} {
            error "$owner: $key has [dict get $parameters $key fingers] fingers, and each input device is drawn as one gate"
        }
    }
    foreach {first second} [concat {in_p in_n out_p out_n} [expr {[llength $write] ? {in_p wr_p in_n wr_n} : {}}]] {
        set l1 [dict get $parameters $first l]
        set l2 [dict get $parameters $second l]
        if {abs($l1 - $l2) > 1e-9} {
            error "$owner: $first.l = $l1 and $second.l = $l2 differ, and the cell draws both on one gate column"
        }
    }
    if {[llength $write]} {
        foreach {first second} {in_p wr_p in_n wr_n} {
            set w1 [dict get $parameters $first w]
            set w2 [dict get $parameters $second w]
            if {abs($w1 - $w2) > 1e-9} {
                error "$owner: $first.w = $w1 and $second.w = $w2 differ, and the cell draws both on one strip"
            }
        }
        if {abs([dict get $parameters in_p l] - [dict get $parameters out_p l]) > 1e-9} {
            error "$owner: in_p.l and out_p.l differ"
        }
    }

    # rows between the rails and the n-well
    set rooms [word_driver_rooms $parameters]
    foreach {key room label} {in_n n NMOS out_n n NMOS in_p p PMOS out_p p PMOS} {
        set w [word_driver_finger [dict get $parameters $key]]
        set most [dict get $rooms $room]
        if {$w > $most + 1e-9} {
            error "$owner: $key.w per finger = $w is over the [format %.2f $most] um that the $label row holds"
        }
    }
    set rows [word_driver_rows $parameters]
    set least [expr {[dict get $rows bar_top] + [rule diff_poly_space]}]
    if {[dict get $rows p_bottom] < $least - 1e-9} {
        error "$owner: the PMOS row starts at [format %.3f [dict get $rows p_bottom]] um, under the\
            [format %.3f $least] um that the [lindex $input 0] pad and the X bar below it need"
    }
    if {[llength $write]} {
        if {[word_driver_aoi_columns $parameters] eq {}} {
            error "$owner: no gate gap under 1 um fits the [lindex $write 0] pad between the [lindex $write 1] pad and X"
        }
        # P's loop under the VDD contact stays a Metal1 space over X
        set cut [rule contact_size]
        set w_p [dict get $parameters in_p w]
        set y_cut [expr {[dict get $rows p_top] - $w_p + [snap [expr {($w_p - $cut) / 2.0}]]}]
        set loop [expr {$y_cut - [rule metal_surround] - [rule metal_spacing] - $cut}]
        set x_top [expr {[dict get $rows bar] + [rule poly_surround] + $cut + [rule metal_spacing]}]
        if {$loop < $x_top - 1e-9} {
            error "$owner: P's Metal1 loop at [format %.3f $loop] um comes under the [format %.3f $x_top] um that X's bar line needs"
        }
    }
    return $parameters
}

proc esktile::rwl_driver_check {parameters} {
    return [word_driver_check rwl_driver $parameters]
}

# Contact at X Y with the square Metal1 pad and the via1 on it; returns the via's corner
proc esktile::word_driver_pad_via {x y} {
    set cut [rule contact_size]
    set via [rule via_size]
    set side [word_driver_pad_side]
    set margin [expr {($side - $cut) / 2.0}]
    rect pc $x $y [expr {$x + $cut}] [expr {$y + $cut}]
    rect m1 [expr {$x - $margin}] [expr {$y - $margin}] [expr {$x + $cut + $margin}] [expr {$y + $cut + $margin}]
    set x_via [expr {$x + ($cut - $via) / 2.0}]
    set y_via [expr {$y + ($cut - $via) / 2.0}]
    rect via1 $x_via $y_via [expr {$x_via + $via}] [expr {$y_via + $via}]
    return [list $x_via $y_via]
}

# Via corners along X1..X2 at the via pitch, centred
proc esktile::word_driver_via_row {x1 x2} {
    set via [rule via_size]
    set pitch [expr {$via + [rule via_spacing]}]
    set count [expr {max(1, int(floor(($x2 - $x1 - $via) / $pitch + 1e-9)) + 1)}]
    set start [snap [expr {($x1 + $x2 - $via - ($count - 1) * $pitch) / 2.0}]]
    return [lmap k [lsearch -all [lrepeat $count 0] 0] {snap [expr {$start + $k * $pitch}]}]
}

proc esktile::word_driver_draw {parameters} {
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
    set rows [word_driver_rows $parameters]
    dict with rows {}
    set l_in [dict get $in_p l]
    set y_pi [expr {$p_top - [dict get $in_p w]}]
    set stage [list]

    # first stage: an inverter, or an AOI21 with the inputs in the order
    # WWL, WR, RWL_IN and X between WR's and RWL_IN's gates
    if {[llength $write] == 0} {
        set gap_in [expr {max([lindex [strip_gap_minimum [dict get $in_p w] 1] 0],
                              [lindex [strip_gap_minimum [dict get $in_n w] 1] 0])}]
        set mpi [access_stack_check [dict create type p w [dict get $in_p w] lengths [list $l_in] gate_gap $gap_in \
            gate_space [rule poly_spacing] poly_below $endcap poly_above $endcap contacts {1 1}]]
        set mni [access_stack_check [dict create type n w [dict get $in_n w] lengths [list $l_in] gate_gap $gap_in \
            gate_space [rule poly_spacing] poly_below $endcap poly_above [expr {$y_pi - $n_bottom - [dict get $in_n w]}] \
            contacts {1 1}]]
        lappend stage access_stack $mpi $half $y_pi access_stack $mni $half $n_bottom
        set first [access_stack_layout $mpi]
        lassign [lmap x [dict get $first contact_x] {expr {$half + $x}}] x_x x_in
        set x_gate_in [expr {$half + [dict get $first gate_x]}]
        set in_right [expr {$half + [lindex [dict get $first diffusion] 2]}]
        set y_pi_cut [expr {$y_pi + [dict get $first contact_y]}]
        set y_ni_cut [expr {$n_bottom + [dict get [access_stack_layout $mni] contact_y]}]
        set x_n $x_x
        set x_p $x_x
        set vss_x [list $x_in]
        set vdd_x [list $x_in]
        set shared [expr {abs([word_driver_finger $out_p] - [dict get $in_p w]) < 1e-9}]
    } else {
        set columns [word_driver_aoi_columns $parameters]
        set gap_in [dict get $columns gap]
        set pitch_in [dict get $columns pitch]
        lassign [dict get $columns contacts] c0 c1 c2 c3
        lassign [dict get $columns gates] g0 g1 g2
        set w_n [dict get $in_n w]
        set mp [folded_device_check [dict create type p w [dict get $in_p w] l $l_in fingers 3 \
            gate_gap $gap_in poly_below $endcap poly_above $endcap]]
        set mn_write [access_stack_check [dict create type n w $w_n lengths [list $l_in $l_in] gate_gap $gap_in \
            gate_space [expr {$pitch_in - $l_in}] poly_below $endcap poly_above [expr {$y_pi - $n_bottom - $w_n}] \
            contacts {1 1}]]
        set mni [access_stack_check [dict create type n w $w_n lengths [list $l_in] gate_gap $gap_in \
            gate_space [rule poly_spacing] poly_below $endcap poly_above [expr {$y_pi - $n_bottom - $w_n}] \
            contacts {1 1}]]
        lappend stage folded_device $mp $half $y_pi access_stack $mn_write $half $n_bottom \
            access_stack $mni [expr {$c2 - $enc}] $n_bottom
        set x_gate_in $g2
        set x_in $c3
        set in_right [expr {$c3 + $cut + $enc}]
        set y_pi_cut [expr {$y_pi + [dict get [folded_device_layout $mp] contact_y]}]
        set y_ni_cut [expr {$n_bottom + [dict get [access_stack_layout $mni] contact_y]}]
        set x_n $c2
        set x_p $c3
        set vss_x [list $c0 $c3]
        set vdd_x [list $c1]
        set shared 0
    }

    # output pull-up, sharing the first stage's VDD contact where the strips are as wide
    set gap_out [expr {max([lindex [strip_gap_minimum [word_driver_finger $out_p] 1] 0],
                           [lindex [strip_gap_minimum [word_driver_finger $out_n] 1] 0])}]
    set l_out [dict get $out_p l]
    set w_po [word_driver_finger $out_p]
    set y_po [expr {$p_top - $w_po}]
    set bar_gap [expr {$y_po - $bar}]
    set mpo [folded_device_check [dict create type p w $w_po l $l_out fingers [dict get $out_p fingers] \
        gate_gap $gap_out poly_below $bar_gap poly_above $endcap]]
    if {$shared} {
        set x_po [expr {$in_right - 2 * $enc - $cut}]
    } else {
        set x_po [expr {$in_right + $diff_space}]
    }
    set pull_up [folded_device_layout $mpo]
    set pitch [expr {$cut + 2 * $gap_out + $l_out}]

    # output pull-down on the pull-up's gate columns, a diffusion space after the first stage
    set w_no [word_driver_finger $out_n]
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
        [expr {$with_pull_up ? [lmap x [dict get $pull_up gate_x] {snap [expr {$x_po + $x}]}] : {}}] \
        [lmap x [dict get $pull_down gate_x] {snap [expr {$x_no + $x}]}]]]
    set y_po_cut [expr {$y_po + [dict get $pull_up contact_y]}]
    set y_no_cut [expr {$n_bottom + [dict get $pull_down contact_y]}]
    # Metal2 on the last contact column keeps a whole Metal2 space from the
    # edge, because the via pads of the tap strip's straps come within 0.09 um of it
    set m2_edge [expr {[lindex [lsort -real [concat $po_slots $no_slots]] end] + ($cut + $via) / 2.0
        + $via_end + [rule mmetal_spacing]}]
    set width [snap [expr {max($x_po + [lindex [dict get $pull_up diffusion] 2] + $half,
                               $x_no + [lindex [dict get $pull_down diffusion] 2] + $half, $m2_edge)}]]

    # The X bar's contact sits a poly space right of the input gate, ahead of
    # the output drains, so the output plate has the drains' side to itself.
    set x_pad [snap [expr {$x_gate_in + $l_in + [rule poly_spacing] + $poly_enc}]]
    set y_pad [expr {$bar + $poly_enc}]
    set y_tab [expr {$tab + $poly_enc}]
    set x_end [expr {$x_pad + $cut + $m1_end}]

    begin

    # devices
    set outputs [list folded_device $mno $x_no $n_bottom]
    if {$with_pull_up} {
        lappend outputs folded_device $mpo $x_po $y_po
    }
    foreach {kind device x y} [concat $stage $outputs] {
        place $x $y $x $y
        ${kind}_draw $device
    }

    # input pad and X bar
    # The input gate has X's Metal1 line on its left, so its pad sits on a tab
    # under the contact right of it, where no Metal1 crosses between the rows.
    rect poly $x_gate_in $tab [expr {$x_in + $cut + $poly_enc}] [expr {$tab + $pad}]
    rect poly [expr {min([lindex $gate_x 0], $x_pad - $poly_enc)}] $bar [expr {[lindex $gate_x end] + $l_out}] $bar_top
    rect pc $x_pad $y_pad [expr {$x_pad + $cut}] [expr {$y_pad + $cut}]

    # X: the first stage's drains and the bar contact
    rect m1 $x_n [expr {$y_ni_cut - $m1_end}] [expr {$x_n + $cut}] [expr {$y_pad + $cut}]
    rect m1 $x_p $y_pad [expr {$x_p + $cut}] [expr {$y_pi_cut + $cut + $m1_end}]
    rect m1 [expr {min($x_n, $x_p)}] $y_pad $x_end [expr {$y_pad + $cut}]

    # first stage VSS and VDD contacts to their rails
    set y_vss [lindex $vss_rail 1]
    set y_vdd [lindex $vdd_rail 0]
    foreach x $vss_x {
        rect m1 $x $y_vss [expr {$x + $cut}] [expr {$y_ni_cut + $cut + $m1_end}]
    }
    foreach x $vdd_x {
        rect m1 $x [expr {$y_pi_cut - $m1_end}] [expr {$x + $cut}] $y_vdd
    }
    if {$with_pull_up} {
        foreach {x drain} $po_slots {
            rect m1 $x [expr {$y_po_cut - $m1_end}] [expr {$x + $cut}] $y_vdd
        }
    }

    # input: pad contact to the left part of its track
    lassign [dict get $parameters [lindex $input 1]] y_in y_in_top
    lassign [word_driver_pad_via $x_in $y_tab] x_via y_via
    set y_m2_top [expr {max($y_via + $via, $y_in_top) + $via_end}]
    set y_m2 [snap [expr {min($y_via - $via_end, $y_in - $via_end, $y_m2_top - [rule metal2_area] / $via)}]]
    rect m2 $x_via $y_m2 [expr {$x_via + $via}] $y_m2_top
    rect via2 $x_via $y_in [expr {$x_via + $via}] $y_in_top
    set in_end [expr {$x_via + $via + $via_end}]
    rect m3 0 $y_in $in_end $y_in_top

    # write inputs: P's loop under the VDD contact, WWL's stack on its gate
    # and WR's pad under the strobe line
    if {[llength $write]} {
        set y_loop [expr {$y_pi_cut - $m1_end - [rule metal_spacing] - $cut}]
        rect m1 $c0 $y_loop [expr {$c2 + $cut}] [expr {$y_loop + $cut}]
        foreach x [list $c0 $c2] {
            rect m1 $x $y_loop [expr {$x + $cut}] [expr {$y_pi_cut + $cut + $m1_end}]
        }

        lassign [dict get $parameters [lindex $write 2]] y_row y_row_top
        set x_row [snap [expr {[dict get $columns wwl_center] - $cut / 2.0}]]
        set y_row_cut [snap [expr {($y_row + $y_row_top - $cut) / 2.0}]]
        rect poly [expr {$x_row - $poly_enc}] [expr {$y_row_cut - $poly_enc}] \
            [expr {$x_row + $cut + $poly_enc}] [expr {$y_row_cut + $cut + $poly_enc}]
        lassign [word_driver_pad_via $x_row $y_row_cut] x_via y_via
        rect via2 $x_via $y_via [expr {$x_via + $via}] [expr {$y_via + $via}]
        set m2_tall [snap [expr {max($via + 2 * $via_end, [rule metal2_area] / $via)}]]
        set y_m2 [snap [expr {$y_via + ($via - $m2_tall) / 2.0}]]
        rect m2 $x_via $y_m2 [expr {$x_via + $via}] [expr {$y_m2 + $m2_tall}]
        rect m3 0 $y_row $width $y_row_top

        set x_wr [snap [expr {[dict get $columns wr_center] - $cut / 2.0}]]
        rect poly [expr {$x_wr - $poly_enc}] $tab [expr {$x_wr + $cut + $poly_enc}] [expr {$tab + $pad}]
        lassign [word_driver_pad_via $x_wr $y_tab] x_strobe
        rect m2 $x_strobe 0 [expr {$x_strobe + $via}] $height
    }

    # output: every drain onto one Metal1 plate between the rows, clear of
    # X's line, and vias along it to the output track
    set drains_n [lmap {x drain} $no_slots {if {$drain eq ""} continue; set drain}]
    set drains_p [lmap {x drain} $po_slots {if {$drain eq ""} continue; set drain}]
    set wide1 [rule wide_metal1_spacing]
    set plate_left [expr {max(min([lindex $drains_n 0], [lindex $drains_p 0]), $x_end + $wide1)}]
    set plate_right [expr {max([lindex $drains_n end], [lindex $drains_p end]) + $cut}]
    set plate_top [expr {$y_po_cut - $m1_end - $wide1}]
    lassign $source source_pin source_span
    if {$source_span eq "vss_rail"} {
        set source_top [expr {$y_no_cut + $cut + $m1_end}]
    } else {
        set source_top [expr {max($y_no_cut + $cut, [lindex [dict get $parameters $source_span] 1]) + $via_end}]
    }
    set plate_bottom [expr {$source_top + $wide1}]
    rect m1 $plate_left $plate_bottom $plate_right $plate_top
    if {!$with_pull_up} {
        set drains_p {}
    }
    foreach x $drains_p {
        rect m1 $x $plate_top [expr {max($x, $plate_left) + $cut}] [expr {$y_po_cut + $cut + $m1_end}]
    }
    foreach x $drains_n {
        rect m1 $x [expr {$y_no_cut - $m1_end}] [expr {max($x, $plate_left) + $cut}] [expr {$plate_bottom + $cut}]
    }

    lassign [dict get $parameters [lindex $output 1]] y_out y_out_top
    set vias [word_driver_via_row [expr {$plate_left + $via_end}] [expr {$plate_right - $via_end}]]
    set m2_left [expr {[lindex $vias 0] - $via_end}]
    set m2_right [expr {[lindex $vias end] + $via + $via_end}]
    if {$y_out >= $plate_bottom + $via_end - 1e-9 && $y_out_top <= $plate_top - $via_end + 1e-9} {
        set y_via1 $y_out
    } else {
        set y_via1 [expr {$plate_top - $via_end - $via}]
    }
    foreach x $vias {
        rect via1 $x $y_via1 [expr {$x + $via}] [expr {$y_via1 + $via}]
        rect via2 $x $y_out [expr {$x + $via}] $y_out_top
    }
    rect m2 $m2_left [expr {min($y_via1, $y_out) - $via_end}] $m2_right [expr {max($y_via1 + $via, $y_out_top) + $via_end}]
    if {$m2_left < $in_end + [rule mmetal_spacing] - 1e-9 && $y_in == $y_out} {
        error "word_driver: the output's Metal3 at [format %.3f $m2_left] um meets the input's, which ends at [format %.3f $in_end] um"
    }
    rect m3 $m2_left $y_out $width $y_out_top

    # pull-down sources to VSS, or straight up to the VCC track
    if {$source_span eq "vss_rail"} {
        foreach {x drain} $no_slots {
            rect m1 $x $y_vss [expr {$x + $cut}] $source_top
        }
    } else {
        lassign [dict get $parameters $source_span] y_vcc y_vcc_top
        set m2_tall [snap [expr {max($y_vcc_top - $y_vcc + 2 * $via_end, [rule metal2_area] / ($via + 2 * $via_end))}]]
        set y_m2 [snap [expr {($y_vcc + $y_vcc_top - $m2_tall) / 2.0}]]
        foreach {x drain} $no_slots {
            set x [expr {$x + ($cut - $via) / 2.0}]
            rect m1 [expr {$x - $via_end}] [expr {min($y_no_cut, $y_vcc) - $via_end}] [expr {$x + $via + $via_end}] $source_top
            rect via1 $x $y_vcc [expr {$x + $via}] $y_vcc_top
            rect m2 [expr {$x - $via_end}] $y_m2 [expr {$x + $via + $via_end}] [expr {$y_m2 + $m2_tall}]
            rect via2 $x $y_vcc [expr {$x + $via}] $y_vcc_top
        }
        rect m3 0 $y_vcc $width $y_vcc_top
    }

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
    pin [lindex $input 0] m3 0 $y_in $in_end $y_in_top
    if {[llength $write]} {
        pin [lindex $write 0] m2 $x_strobe 0 [expr {$x_strobe + $via}] $height
        pin [lindex $write 1] m3 0 $y_row $width $y_row_top
    }
    pin [lindex $output 0] m3 $m2_left $y_out $width $y_out_top
    if {$source_span ne "vss_rail"} {
        pin $source_pin m3 0 $y_vcc $width $y_vcc_top
    }
    pin VDD m1 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]
    pin VSS m1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]

    return [cell_close $width $height]
}

proc esktile::rwl_driver_draw {parameters} {
    return [word_driver_draw $parameters]
}
