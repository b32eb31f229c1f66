# matched_pair: two devices of one type on one strip, sharing the middle diffusion

namespace eval esktile {}

proc esktile::matched_pair_defaults {} {
    return {type n w 0.30 l 0.13 gate_gap 0.11 gate_space 0.38 poly_below 0.18 poly_above 0.18 contacts {1 1 1}}
}

# One width for both devices, or the left and the right device's own
proc esktile::matched_pair_widths {w} {
    return [lrange [concat $w $w] 0 1]
}

proc esktile::matched_pair_check {parameters} {
    set owner matched_pair
    keys_check $owner [matched_pair_defaults] $parameters
    dict with parameters {}

    if {$type ni {n p}} {
        error "$owner: type = $type is not n or p"
    }
    flags_check $owner contacts $contacts 3
    lassign $contacts left middle right

    if {[llength $w] ni {1 2}} {
        error "$owner: w = {$w} is not one width or two"
    }
    lassign [matched_pair_widths $w] w_left w_right
    foreach width [list $w_left $w_right] index {1 2} {
        set key [expr {[llength $w] == 1 ? "w" : "w item $index"}]
        length_check $owner $key $width [rule diff_width] Act.a
    }
    length_check $owner l $l [rule poly_width] Gat.a
    # A step in the strip sits under the middle contact, which must then be
    # inside the narrower device with its whole enclosure.
    set pad [expr {[rule contact_size] + 2 * [rule diff_surround]}]
    if {abs($w_left - $w_right) > 1e-9} {
        if {!$middle} {
            error "$owner: w = {$w} steps the strip, which needs the middle contact"
        }
        if {min($w_left, $w_right) < $pad - 1e-9} {
            error "$owner: w = {$w} steps the strip, and both widths must be at least the [format %g $pad] um contact pad"
        }
    }

    set narrow [expr {min($w_left, $w_right)}]
    length_check $owner gate_gap $gate_gap {*}[strip_gap_minimum $narrow [expr {$left || $right}]]
    if {$middle} {
        lassign [strip_gap_minimum $narrow 1] least source
        length_check $owner gate_space $gate_space [expr {[rule contact_size] + 2 * $least}] "$source, middle contact"
    } else {
        length_check $owner gate_space $gate_space [rule poly_spacing] Gat.b
    }
    length_check $owner poly_below $poly_below [rule gate_extension] Gat.c
    length_check $owner poly_above $poly_above [rule gate_extension] Gat.c
    return $parameters
}

# Coordinates relative to the lower left corner of the strip. Both gates end
# poly_above over the wider device.
proc esktile::matched_pair_layout {parameters} {
    dict with parameters {}
    set cut [rule contact_size]
    set enc [rule diff_surround]
    lassign [matched_pair_widths $w] w_left w_right
    set narrow [expr {min($w_left, $w_right)}]
    set wide [expr {max($w_left, $w_right)}]

    set first [expr {$enc + $cut + $gate_gap}]
    set second [expr {$first + $l + $gate_space}]
    set right [expr {$second + $l + $gate_gap + $cut + $enc}]
    set slots [list $enc [snap [expr {$first + $l + ($gate_space - $cut) / 2.0}]] [expr {$right - $enc - $cut}]]

    set gates {}
    foreach x [list $first $second] {
        lappend gates [list $x [expr {-$poly_below}] [expr {$x + $l}] [expr {$wide + $poly_above}]]
    }
    set layout [strip_layout $type $narrow $right $gates [list $first $second] $slots $contacts $poly_below \
        [expr {$wide - $narrow + $poly_above}]]
    if {$wide - $narrow < 1e-9} {
        return $layout
    }

    # The wider device's part of the strip ends at the far side of the middle
    # contact. Its diffusion then reaches the contact gap plus the contact past
    # its gate (Act.c), and keeps the contact gap to the other gate (Gat.d).
    set outer [expr {$w_left > $w_right ? 0 : 2}]
    set step [expr {$outer == 0 ? [lindex $slots 1] + $cut : [lindex $slots 1]}]
    set half [expr {$outer == 0 ? [list 0 0 $step $wide] : [list $step 0 $right $wide]}]
    dict lappend layout pads $half
    set high [snap [expr {($wide - $cut) / 2.0}]]
    set cuts {}
    foreach box [dict get $layout contacts] x [dict get $layout contact_x] {
        if {abs($x - [lindex $slots $outer]) < 1e-9} {
            set box [list $x $high [expr {$x + $cut}] [expr {$high + $cut}]]
        }
        lappend cuts $box
    }
    dict set layout contacts $cuts
    return $layout
}

proc esktile::matched_pair_draw {parameters} {
    begin
    paint_strip [matched_pair_layout $parameters]
    return [finish]
}
