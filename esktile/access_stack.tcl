# access_stack: devices in series on one strip, contacted at its ends

namespace eval esktile {}

proc esktile::access_stack_defaults {} {
    return {type n w 0.30 lengths {0.13} gate_gap 0.11 gate_space 0.18 poly_below 0.18 poly_above 0.18 contacts {1 1}}
}

proc esktile::access_stack_check {parameters} {
    set owner access_stack
    keys_check $owner [access_stack_defaults] $parameters
    dict with parameters {}

    if {$type ni {n p}} {
        error "$owner: type = $type is not n or p"
    }
    flags_check $owner contacts $contacts 2

    length_check $owner w $w [rule diff_width] Act.a
    if {[llength $lengths] == 0} {
        error "$owner: lengths is empty, and a stack needs at least one gate"
    }
    set index 0
    foreach length $lengths {
        incr index
        length_check $owner "lengths item $index" $length [rule poly_width] Gat.a
    }

    # one gap for both ends, or a gap for each
    if {[llength $gate_gap] ni {1 2}} {
        error "$owner: gate_gap = {$gate_gap} is not one length or two"
    }
    foreach gap [access_stack_gaps $gate_gap] end {left right} flag $contacts {
        set key [expr {[llength $gate_gap] == 1 ? "gate_gap" : "gate_gap $end"}]
        length_check $owner $key $gap {*}[strip_gap_minimum $w $flag]
    }
    length_check $owner gate_space $gate_space [rule poly_spacing] Gat.b
    length_check $owner poly_below $poly_below [rule gate_extension] Gat.c
    length_check $owner poly_above $poly_above [rule gate_extension] Gat.c
    return $parameters
}

proc esktile::access_stack_gaps {gate_gap} {
    return [lrange [concat $gate_gap $gate_gap] 0 1]
}

# Coordinates relative to the lower left corner of the strip
proc esktile::access_stack_layout {parameters} {
    dict with parameters {}
    set cut [rule contact_size]
    set enc [rule diff_surround]
    lassign [access_stack_gaps $gate_gap] gap_left gap_right

    set gate_x {}
    set gates {}
    set x [expr {$enc + $cut + $gap_left}]
    foreach length $lengths {
        lappend gate_x $x
        lappend gates [list $x [expr {-$poly_below}] [expr {$x + $length}] [expr {$w + $poly_above}]]
        set x [expr {$x + $length + $gate_space}]
    }
    set right [expr {$x - $gate_space + $gap_right + $cut + $enc}]
    set slots [list $enc [expr {$right - $enc - $cut}]]
    return [strip_layout $type $w $right $gates $gate_x $slots $contacts $poly_below $poly_above]
}

proc esktile::access_stack_draw {parameters} {
    begin
    paint_strip [access_stack_layout $parameters]
    return [finish]
}
