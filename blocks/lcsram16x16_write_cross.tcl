# lcsram16x16_write_cross: the cross slice with the idle rows' WWL drivers drawn without their pull-ups

source [file join [file dirname [file normalize [info script]]] lcsram16x16_cross.tcl]

# No bench ever raises an idle row's WWL, so its 16 pull-up fingers only add
# devices to every time step of the write benches. wwl_hold keeps the
# driver's footprint, first stage and pull-down, so every line keeps its load.
proc esktile::lcsram16x16_write_cross_params {block} {
    set parameters [lcsram16x16_cross_params $block]
    dict set parameters idle_wwl wwl_hold
    dict set parameters hold [cell_frame wwl_hold {WWL_IN WWL VDD VSS} {}]
    return $parameters
}

proc esktile::lcsram16x16_write_cross_check {parameters} {
    lcsram16x16_cross_check [dict remove $parameters hold]
    set hold [frame_size [dict get $parameters hold]]
    set driver [frame_size [dict get $parameters wwl]]
    if {$hold ne $driver} {
        error "lcsram16x16_write_cross: wwl_hold is $hold um, not the WWL driver's $driver um"
    }
    return $parameters
}

proc esktile::lcsram16x16_write_cross_draw {parameters} {
    return [lcsram16x16_cross_draw [dict remove $parameters hold]]
}
