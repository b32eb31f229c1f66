# lcsram_tap: the tap strip of the LCSRAM array, at the bit cell's row pitch

namespace eval esktile {}

proc esktile::lcsram_tap_defaults {} {
    return [tap_strip_defaults]
}

# Rails, ties, n-well and word-line tracks come from the drawn bit cell.
proc esktile::lcsram_tap_params {block} {
    set frame [cell_frame lcsram_bit {VSS VDD WWL RWL VCC} {nwell psd nsd}]
    set parameters [lcsram_tap_defaults]
    set y_span {apply {{box} {list [lindex $box 1] [lindex $box 3]}}}
    dict set parameters height [lindex [dict get $frame abutment] 3]
    dict set parameters vss_rail [{*}$y_span [dict get $frame port VSS]]
    dict set parameters vdd_rail [{*}$y_span [dict get $frame port VDD]]
    dict set parameters ptie_row [{*}$y_span [dict get $frame layer psd]]
    dict set parameters ntie_row [{*}$y_span [dict get $frame layer nsd]]
    dict set parameters nwell [{*}$y_span [dict get $frame layer nwell]]
    dict set parameters tracks [list [{*}$y_span [dict get $frame port WWL]] [{*}$y_span [dict get $frame port RWL]]]
    dict set parameters vcc_track [{*}$y_span [dict get $frame port VCC]]

    # the n-tie row overlaps the leaf's by a contact enclosure
    dict set parameters ntie_reach [snap [expr {[lindex [dict get $frame layer nsd] 0] + [rule diff_surround]}]]
    return $parameters
}

proc esktile::lcsram_tap_check {parameters} {
    return [tap_strip_check $parameters]
}

proc esktile::lcsram_tap_draw {parameters} {
    return [tap_strip_draw $parameters]
}
