# folded_device: one device drawn as parallel fingers on one strip, with a contact between every two gates

namespace eval esktile {}

proc esktile::folded_device_defaults {} {
    return {type n w 0.30 l 0.13 fingers 2 gate_gap 0.11 poly_below 0.18 poly_above 0.18}
}

proc esktile::folded_device_check {parameters} {
    set owner folded_device
    keys_check $owner [folded_device_defaults] $parameters
    dict with parameters {}

    if {$type ni {n p}} {
        error "$owner: type = $type is not n or p"
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "$owner: fingers = $fingers is not a positive whole number"
    }
    length_check $owner w $w [rule diff_width] Act.a
    length_check $owner l $l [rule poly_width] Gat.a
    length_check $owner gate_gap $gate_gap {*}[strip_gap_minimum $w 1]
    length_check $owner poly_below $poly_below [rule gate_extension] Gat.c
    length_check $owner poly_above $poly_above [rule gate_extension] Gat.c
    return $parameters
}

# Coordinates relative to the lower left corner of the strip. Contacts at
# even places are the source side, those at odd places the drain side.
proc esktile::folded_device_layout {parameters} {
    dict with parameters {}
    set cut [rule contact_size]
    set enc [rule diff_surround]
    set pitch [expr {$cut + 2 * $gate_gap + $l}]

    set slots {}
    set gate_x {}
    set gates {}
    for {set finger 0} {$finger <= $fingers} {incr finger} {
        lappend slots [snap [expr {$enc + $finger * $pitch}]]
    }
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set x [snap [expr {$enc + $cut + $gate_gap + $finger * $pitch}]]
        lappend gate_x $x
        lappend gates [list $x [expr {-$poly_below}] [expr {$x + $l}] [expr {$w + $poly_above}]]
    }
    set right [snap [expr {[lindex $slots end] + $cut + $enc}]]
    return [strip_layout $type $w $right $gates $gate_x $slots [lrepeat [llength $slots] 1] $poly_below $poly_above]
}

proc esktile::folded_device_draw {parameters} {
    begin
    paint_strip [folded_device_layout $parameters]
    return [finish]
}
