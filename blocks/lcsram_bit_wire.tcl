# lcsram_bit_wire: the bit cell with its metal, ties and ports but no devices

source [file join [file dirname [file normalize [info script]]] lcsram_bit.tcl]

proc esktile::lcsram_bit_wire_defaults {} {
    return [dict replace [lcsram_bit_defaults] devices 0]
}

proc esktile::lcsram_bit_wire_params {block} {
    return [dict replace [lcsram_bit_params $block] devices 0]
}

proc esktile::lcsram_bit_wire_check {parameters} {
    return [lcsram_bit_check [dict replace $parameters devices 0]]
}

proc esktile::lcsram_bit_wire_draw {parameters} {
    return [lcsram_bit_draw [dict replace $parameters devices 0]]
}
