# wwl_driver: the write word line driver left of the rwl_driver in each array row

source [file join [file dirname [file normalize [info script]]] rwl_driver.tcl]

# The output pull-down's source is on VSS, so the VCC and RWL tracks stay free
# for the tile's RWL_IN feed-through.
proc esktile::wwl_driver_defaults {} {
    return [dict merge [word_driver_defaults] {
        input {WWL_IN wwl_track} output {WWL wwl_track} source {VSS vss_rail} write {}
    }]
}

proc esktile::wwl_driver_params {block} {
    return [word_driver_params [wwl_driver_defaults] $block {
        in_p wwl_in_p in_n wwl_in_n out_p wwl_out_p out_n wwl_out_n
    }]
}

proc esktile::wwl_driver_check {parameters} {
    return [word_driver_check wwl_driver $parameters]
}

proc esktile::wwl_driver_draw {parameters} {
    return [word_driver_draw $parameters]
}
