# matched_pair: two devices of one type on one strip, sharing the middle diffusion

namespace eval esktile {}

proc esktile::matched_pair_defaults {} {
    return {type n w 0.30 l 0.13 gate_gap 0.11 gate_space 0.38 poly_below 0.18 poly_above 0.18 contacts {1 1 1}}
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

    length_check $owner w $w [rule diff_width] Act.a
    length_check $owner l $l [rule poly_width] Gat.a
    length_check $owner gate_gap $gate_gap {*}[strip_gap_minimum $w [expr {$left || $right}]]
    if {$middle} {
        lassign [strip_gap_minimum $w 1] least source
        length_check $owner gate_space $gate_space [expr {[rule contact_size] + 2 * $least}] "$source, middle contact"
    } else {
        length_check $owner gate_space $gate_space [rule poly_spacing] Gat.b
    }
    length_check $owner poly_below $poly_below [rule gate_extension] Gat.c
    length_check $owner poly_above $poly_above [rule gate_extension] Gat.c
    return $parameters
}

# Coordinates relative to the lower left corner of the strip
proc esktile::matched_pair_layout {parameters} {
    dict with parameters {}
    set cut [rule contact_size]
    set enc [rule diff_surround]

    set first [expr {$enc + $cut + $gate_gap}]
    set second [expr {$first + $l + $gate_space}]
    set right [expr {$second + $l + $gate_gap + $cut + $enc}]
    set slots [list $enc [snap [expr {$first + $l + ($gate_space - $cut) / 2.0}]] [expr {$right - $enc - $cut}]]

    set gates {}
    foreach x [list $first $second] {
        lappend gates [list $x [expr {-$poly_below}] [expr {$x + $l}] [expr {$w + $poly_above}]]
    }
    return [strip_layout $type $w $right $gates [list $first $second] $slots $contacts $poly_below $poly_above]
}

proc esktile::matched_pair_draw {parameters} {
    begin
    paint_strip [matched_pair_layout $parameters]
    return [finish]
}
