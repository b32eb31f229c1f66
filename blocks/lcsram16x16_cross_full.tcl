# lcsram16x16_cross_full: the cross slice with every row's WWL driver drawn whole

source [file join [file dirname [file normalize [info script]]] lcsram16x16_cross.tcl]

# The bench slice against this one shows that the idle rows' WWL pull-ups,
# which no bench turns on, change no figure.
proc esktile::lcsram16x16_cross_full_params {block} {
    return [lcsram16x16_cross_params $block wwl_driver]
}

proc esktile::lcsram16x16_cross_full_check {parameters} {
    return [lcsram16x16_cross_check $parameters]
}

proc esktile::lcsram16x16_cross_full_draw {parameters} {
    return [lcsram16x16_cross_draw $parameters]
}
