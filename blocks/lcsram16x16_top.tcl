# lcsram16x16: the whole 16x16 block, lcsram_bit in every site with all its
# periphery and one guard ring. blocks/lcsram16x16.tcl is the block's dict,
# so the top cell's generator has this file of its own.

source [file join [file dirname [file normalize [info script]]] lcsram16x16_cross.tcl]

# The cross slice's tiler call with a bit cell in every site and every WWL
# driver whole, so the pins lie on the same layers and edges as the slice's
proc esktile::lcsram16x16_params {block} {
    set parameters [lcsram16x16_cross_params $block wwl_driver]
    dict set parameters wire_sites {}
    return $parameters
}

proc esktile::lcsram16x16_check {parameters} {
    if {[dict get $parameters wire_sites] ne {}} {
        error "lcsram16x16: the block has a bit cell in every site, not wire-only leaves at [dict get $parameters wire_sites]"
    }
    if {[dict get $parameters idle_wwl] ne "wwl_driver"} {
        error "lcsram16x16: every row of the block takes the whole WWL driver, not [dict get $parameters idle_wwl]"
    }
    return [lcsram16x16_cross_check $parameters]
}

proc esktile::lcsram16x16_draw {parameters} {
    return [lcsram16x16_cross_draw $parameters]
}
