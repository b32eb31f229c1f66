# guard_ring: a closed P+ substrate ring with contacts and metal1 around a box

namespace eval esktile {}

# box is the inside of the ring in the caller's frame.
proc esktile::guard_ring_defaults {} {
    return {box {0 0 10 10} width 0.30}
}

proc esktile::guard_ring_check {parameters} {
    keys_check guard_ring [guard_ring_defaults] $parameters
    dict with parameters {}

    set grid [rule grid]
    if {[llength $box] != 4} {
        error "guard_ring: box = $box is not {x1 y1 x2 y2}"
    }
    foreach value [concat $box [list $width]] {
        if {![string is double -strict $value]} {
            error "guard_ring: $value is not a number"
        }
        if {abs($value / $grid - round($value / $grid)) > 1e-6} {
            error "guard_ring: $value is off the $grid um grid"
        }
    }
    lassign $box x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "guard_ring: box = $box is empty"
    }
    set least [expr {[rule contact_size] + 2 * [rule diff_surround]}]
    if {$width < $least - 1e-9} {
        error "guard_ring: width = $width is under the [format %.3f $least] um of a contact and its enclosure"
    }
    return $parameters
}

proc esktile::guard_ring_draw {parameters} {
    dict with parameters {}
    begin

    lassign $box x1 y1 x2 y2
    set cut [rule contact_size]
    set spacing [rule contact_spacing]
    set left [expr {$x1 - $width}]
    set bottom [expr {$y1 - $width}]
    set right [expr {$x2 + $width}]
    set top [expr {$y2 + $width}]

    # sides: bottom, top, left, right
    set sides [list \
        [list $left $bottom $right $y1] \
        [list $left $y2 $right $top] \
        [list $left $y1 $x1 $y2] \
        [list $x2 $y1 $right $y2]]
    foreach side $sides {
        rect psd {*}$side
        rect m1 {*}$side
    }

    # Contacts run the length of the bottom and top sides; the left and right
    # rows stop a contact space short of them, so cuts never merge at a corner.
    set margin [expr {($width - $cut) / 2.0}]
    foreach y [list $bottom $y2] {
        rect psc [expr {$left + $margin}] [expr {$y + $margin}] [expr {$right - $margin}] [expr {$y + $margin + $cut}]
    }
    foreach x [list $left $x2] {
        rect psc [expr {$x + $margin}] [expr {$y1 - $margin + $spacing}] [expr {$x + $margin + $cut}] [expr {$y2 + $margin - $spacing}]
    }

    finish
    return [list $left $bottom $right $top]
}
