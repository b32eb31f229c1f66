# wwl_hold: the WWL driver without its output pull-up, for the rows of the cross slice without devices

source [file join [file dirname [file normalize [info script]]] wwl_driver.tcl]

# The pull-up is left out and its room kept, so the cell has the driver's
# footprint, ports and first stage, and its pull-down holds WWL at VSS.
proc esktile::wwl_hold_defaults {} {
    return [dict merge [wwl_driver_defaults] {with_pull_up 0}]
}

proc esktile::wwl_hold_params {block} {
    return [dict replace [wwl_driver_params $block] with_pull_up 0]
}

proc esktile::wwl_hold_check {parameters} {
    return [word_driver_check wwl_hold $parameters]
}

proc esktile::wwl_hold_draw {parameters} {
    return [word_driver_draw $parameters]
}
