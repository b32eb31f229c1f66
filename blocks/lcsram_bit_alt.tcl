# lcsram_bit_alt: the bit cell with the other source of MN1, so that both
# variants are drawn, matched and extracted

source [file join [file dirname [file normalize [info script]]] lcsram_bit.tcl]

proc esktile::lcsram_bit_alt_defaults {} {
    return [lcsram_bit_defaults]
}

proc esktile::lcsram_bit_alt_params {block} {
    return [dict replace [lcsram_bit_params $block] mn1_source [mn1_source_other $block]]
}

proc esktile::lcsram_bit_alt_check {parameters} {
    return [lcsram_bit_check $parameters]
}

proc esktile::lcsram_bit_alt_draw {parameters} {
    return [lcsram_bit_draw $parameters]
}
