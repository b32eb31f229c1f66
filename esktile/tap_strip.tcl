# tap_strip: a column of substrate and n-well ties at an array's row pitch

namespace eval esktile {}

# Rows are {y1 y2} in the leaf's frame, so one strip cell is mirrored with its row.
proc esktile::tap_strip_defaults {} {
    return {
        width 1.20 height 2.48
        vss_rail {-0.12 0.12} vdd_rail {2.36 2.60}
        ptie_row {-0.15 0.15} ntie_row {2.33 2.63} nwell {1.39 2.87}
        tracks {} vcc_track {} ntie_reach 0
    }
}

proc esktile::tap_strip_check {parameters} {
    keys_check tap_strip [tap_strip_defaults] $parameters
    dict with parameters {}

    foreach {key least} [list width [rule grid] height [rule grid] ntie_reach 0] {
        length_check tap_strip $key [dict get $parameters $key] $least
    }
    foreach key {vss_rail vdd_rail ptie_row ntie_row nwell} {
        set span [dict get $parameters $key]
        if {[llength $span] != 2 || ![string is double -strict [lindex $span 0]]
                || ![string is double -strict [lindex $span 1]] || [lindex $span 1] <= [lindex $span 0]} {
            error "tap_strip: $key = $span is not a span {y1 y2}"
        }
    }
    foreach span [concat $tracks [list $vcc_track]] {
        if {$span eq {}} continue
        if {[llength $span] != 2 || [lindex $span 1] <= [lindex $span 0]} {
            error "tap_strip: track $span is not a span {y1 y2}"
        }
    }

    # The tie columns keep the tie-to-FET spacing to a leaf whose devices
    # stand half a diffusion space from its edge, and three metal2 straps fit.
    set least [expr {max(2 * ([rule fet_tap] - [rule diff_spacing] / 2.0) + [tap_strip_tie],
                         3 * [rule via_size] + 2 * [rule mmetal_spacing] + 2 * [rule grid])}]
    if {$width < $least - 1e-9} {
        error "tap_strip: width = $width is under the [format %.3f $least] um that the ties and straps need"
    }
    return $parameters
}

# Width of a tie diffusion: one contact and its enclosure
proc esktile::tap_strip_tie {} {
    return [expr {[rule contact_size] + 2 * [rule diff_surround]}]
}

proc esktile::tap_strip_draw {parameters} {
    dict with parameters {}
    begin

    set cut [rule contact_size]
    set enc [rule diff_surround]
    set tie [tap_strip_tie]
    set well_tie [rule nwell_ntap]
    set well_sub [rule nwell_ptap]
    set via [rule via_size]
    set middle [expr {$width / 2.0}]
    lassign $nwell well_bottom well_top

    # substrate tie row and VSS rail
    rect psd 0 [lindex $ptie_row 0] $width [lindex $ptie_row 1]
    rect psc 0.25 [expr {[mean $ptie_row] - $cut / 2.0}] [expr {$width - 0.25}] [expr {[mean $ptie_row] + $cut / 2.0}]
    rect m1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]

    # substrate tie column, up to the n-well spacing
    set column_top [expr {$well_bottom - $well_sub}]
    rect psd [expr {$middle - $tie / 2.0}] [lindex $ptie_row 1] [expr {$middle + $tie / 2.0}] $column_top
    set spacing [rule contact_spacing]
    rect psc [expr {$middle - $cut / 2.0}] [expr {[mean $ptie_row] + $cut / 2.0 + $spacing}] \
        [expr {$middle + $cut / 2.0}] [expr {$column_top - $enc}]
    rect m1 [expr {$middle - $cut / 2.0}] [lindex $vss_rail 1] [expr {$middle + $cut / 2.0}] [expr {$column_top - $enc + 0.05}]

    # n-well, its tie row and column, and the VDD rail
    # The tie row runs on into the leaves' tie rows on both sides. A gap
    # between them would leave Magic's generated pSD a sliver there. The well
    # goes with it, over the span that the leaves' wells cover anyway.
    rect nwell [expr {-$ntie_reach - $well_tie}] $well_bottom [expr {$width + $ntie_reach + $well_tie}] $well_top
    rect nsd [expr {-$ntie_reach}] [lindex $ntie_row 0] [expr {$width + $ntie_reach}] [lindex $ntie_row 1]
    rect nsc [expr {$well_tie + $enc}] [expr {[mean $ntie_row] - $cut / 2.0}] \
        [expr {$width - $well_tie - $enc}] [expr {[mean $ntie_row] + $cut / 2.0}]
    set column_bottom [expr {$well_bottom + $well_tie}]
    rect nsd [expr {$middle - $tie / 2.0}] $column_bottom [expr {$middle + $tie / 2.0}] [lindex $ntie_row 0]
    rect nsc [expr {$middle - $cut / 2.0}] [expr {$column_bottom + $enc}] \
        [expr {$middle + $cut / 2.0}] [expr {[mean $ntie_row] - $cut / 2.0 - $spacing}]
    rect m1 [expr {$middle - $cut / 2.0}] [expr {$column_bottom + $enc - 0.05}] [expr {$middle + $cut / 2.0}] [lindex $vdd_rail 0]
    rect m1 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]

    # metal2 straps: VSS, VDD and VCC, each joined to its rail or track once a row
    set pitch [expr {$via + [rule mmetal_spacing]}]
    set x_vss [snap [expr {$middle - $pitch - $via / 2.0}]]
    set x_vdd [snap [expr {$middle - $via / 2.0}]]
    set x_vcc [snap [expr {$middle + $pitch - $via / 2.0}]]
    # Straps run past the row edges to enclose the rail vias; mirrored rows overlap them.
    set reach [expr {$via / 2.0 + [rule via_endcap]}]
    foreach x [list $x_vss $x_vdd $x_vcc] {
        rect m2 $x [expr {min(0, [mean $vss_rail] - $reach)}] [expr {$x + $via}] [expr {max($height, [mean $vdd_rail] + $reach)}]
    }
    set y [expr {[mean $vss_rail] - $via / 2.0}]
    rect via1 $x_vss $y [expr {$x_vss + $via}] [expr {$y + $via}]
    set y [expr {[mean $vdd_rail] - $via / 2.0}]
    rect via1 $x_vdd $y [expr {$x_vdd + $via}] [expr {$y + $via}]
    if {$vcc_track ne {}} {
        set y [expr {[mean $vcc_track] - $via / 2.0}]
        rect via2 $x_vcc $y [expr {$x_vcc + $via}] [expr {$y + $via}]
    }

    # word lines and VCC pass over the strip
    foreach span [concat $tracks [list $vcc_track]] {
        if {$span eq {}} continue
        rect m3 0 [lindex $span 0] $width [lindex $span 1]
    }

    return [cell_close $width $height]
}

proc esktile::mean {span} {
    return [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
}

# x of each strap in the strip's frame, for the tiler's pins
proc esktile::tap_strip_straps {parameters} {
    set via [rule via_size]
    set middle [expr {[dict get $parameters width] / 2.0}]
    set pitch [expr {$via + [rule mmetal_spacing]}]
    return [dict create \
        VSS [snap [expr {$middle - $pitch - $via / 2.0}]] \
        VDD [snap [expr {$middle - $via / 2.0}]] \
        VCC [snap [expr {$middle + $pitch - $via / 2.0}]] \
        width $via]
}
