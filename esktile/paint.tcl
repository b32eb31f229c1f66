# Painting relative to the box, with the extents kept

namespace eval esktile {
    variable origin {0 0}
    variable extents {}
    variable frames {}

    proc um {value} {
        return [format %.4f $value]
    }

    # Snap to the manufacturing grid to keep sums like 0.1 + 0.2 exact.
    proc snap {value} {
        set grid [rule grid]
        return [expr {double([format %.4f [expr {round($value / $grid) * $grid}]])}]
    }

    # A draw inside another draw keeps the outer origin and extents on a stack,
    # so primitives can be drawn inside a cell's draw.
    proc begin {} {
        variable origin
        variable extents
        variable frames
        lappend frames [list $origin $extents]
        units microns
        set origin [lrange [box values] 0 1]
        set extents {}
    }

    proc grow {x1 y1 x2 y2} {
        variable extents
        if {$extents eq {}} {
            set extents [list $x1 $y1 $x2 $y2]
            return
        }
        lassign $extents a b c d
        set extents [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] \
                          [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
    }

    proc place {x1 y1 x2 y2} {
        variable origin
        lassign $origin ox oy
        box [um [expr {$ox + min($x1, $x2)}]]um [um [expr {$oy + min($y1, $y2)}]]um \
            [um [expr {$ox + max($x1, $x2)}]]um [um [expr {$oy + max($y1, $y2)}]]um
    }

    proc rect {layer x1 y1 x2 y2} {
        if {abs($x2 - $x1) < 1e-9 || abs($y2 - $y1) < 1e-9} {
            error "empty $layer rectangle $x1 $y1 $x2 $y2"
        }
        place $x1 $y1 $x2 $y2
        paint $layer
        grow [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    }

    # A port label on metal, made a port in the order given
    proc pin {name layer x1 y1 x2 y2} {
        place $x1 $y1 $x2 $y2
        label $name c $layer
        port make
    }

    # The end of a cell's draw: its abutment box from the origin, width by height
    proc cell_close {width height} {
        variable origin
        lassign $origin ox oy
        property FIXED_BBOX [format "%.3f %.3f %.3f %.3f" $ox $oy [expr {$ox + $width}] [expr {$oy + $height}]]
        finish
        return [list 0 0 $width $height]
    }

    proc finish {} {
        variable extents
        variable origin
        variable frames
        if {$extents eq {}} {
            error "nothing was drawn"
        }
        place {*}$extents
        set drawn $extents

        # back to the outer frame, grown by what was drawn here
        lassign $origin ox oy
        lassign [lindex $frames end] outer_origin outer_extents
        set frames [lrange $frames 0 end-1]
        set origin $outer_origin
        set extents $outer_extents
        if {[llength $frames] > 0} {
            lassign $origin px py
            lassign $drawn x1 y1 x2 y2
            set dx [expr {$ox - $px}]
            set dy [expr {$oy - $py}]
            grow [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
        }
        return $drawn
    }

    # A strip layout from matched_pair_layout or access_stack_layout
    # Contacts, pads and extents of a diffusion strip whose gates are placed.
    # A strip narrower than a contact pad gets a pad at each contact.
    proc strip_layout {type w right gates gate_x slots flags poly_below poly_above} {
        set cut [rule contact_size]
        set enc [rule diff_surround]
        set pad [expr {$cut + 2 * $enc}]
        set contact_y [snap [expr {(max($w, $pad) - $cut) / 2.0}]]

        set contact_x {}
        set cuts {}
        set pads {}
        foreach x $slots flag $flags {
            if {!$flag} {
                continue
            }
            lappend contact_x $x
            lappend cuts [list $x $contact_y [expr {$x + $cut}] [expr {$contact_y + $cut}]]
            if {$w < $pad - 1e-9} {
                lappend pads [list [expr {$x - $enc}] 0 [expr {$x + $cut + $enc}] $pad]
            }
        }
        set top [expr {max($w + $poly_above, [llength $pads] ? $pad : $w)}]

        return [dict create type $type \
            diffusion [list 0 0 $right $w] pads $pads gates $gates contacts $cuts \
            gate_x $gate_x contact_x $contact_x contact_y $contact_y \
            extents [list 0 [expr {-$poly_below}] $right $top]]
    }

    proc paint_strip {layout} {
        lassign [dict get {n {ndiff ndc} p {pdiff pdc}} [dict get $layout type]] diffusion contact
        rect $diffusion {*}[dict get $layout diffusion]
        foreach box [dict get $layout pads] {
            rect $diffusion {*}$box
        }
        foreach box [dict get $layout gates] {
            rect poly {*}$box
        }
        foreach box [dict get $layout contacts] {
            rect $contact {*}$box
        }
    }
}

namespace eval esktile {
    # Abutment box, port rectangles and layer spans of a cell already drawn
    # and saved in the current folder. Loading it makes it the edit cell.
    proc cell_frame {cell ports layers} {
        if {![file readable $cell.mag]} {
            error "cell $cell is not drawn yet ($cell.mag is missing)"
        }
        units microns
        load $cell -silent
        if {[catch {property FIXED_BBOX} abutment] || [llength $abutment] != 4} {
            error "cell $cell has no abutment box"
        }
        set frame [dict create abutment $abutment]
        foreach name $ports {
            box 0 0 0 0
            if {[catch {findlabel $name} message] || [box values] eq {0 0 0 0}} {
                error "cell $cell has no port $name"
            }
            dict set frame port $name [box values]
        }
        foreach layer $layers {
            select top cell
            select clear
            select area $layer
            set span [select bbox]
            if {[llength $span] != 4 || [lindex $span 0] == [lindex $span 2]} {
                error "cell $cell has no $layer"
            }
            dict set frame layer $layer $span
        }
        select clear
        return $frame
    }
}
