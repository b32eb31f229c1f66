# lcsram16x16_cross: the block's periphery with devices in one row and one column of the array

namespace eval esktile {}

# The row and column that hold devices: the far ends of RWL and RBL from
# their drivers and the sense
proc esktile::lcsram16x16_cross_sites {rows columns} {
    return [list [expr {$rows - 1}] [expr {$columns - 1}]]
}

proc esktile::lcsram16x16_cross_ports {rows columns} {
    return [concat [numbered_ports {RWL_IN WWL_IN} $rows] [numbered_ports {DIN DOUT} $columns] {WEN PCHN VCC VDD VSS}]
}

proc esktile::lcsram16x16_cross_defaults {} {
    return [dict merge [tiler_defaults] {
        cell lcsram_bit wire_cell lcsram_bit_wire tap_cell lcsram_tap tap_every 8
        ring 0 ring_gap 0.80 ring_width 0.30 pin_length 0.60
        leaf {} strip {} wwl {} driver {} delay {} precharge {} sense {} writer {} delay_space 0.50
        idle_wwl wwl_hold idle {}
    }]
}

# No bench raises the WWL of a row without devices, so by default those rows
# take wwl_hold, the WWL driver without its 16 pull-up fingers, which would
# only add devices to every time step. IDLE_WWL wwl_driver draws them whole.
proc esktile::lcsram16x16_cross_params {block {idle_wwl wwl_hold}} {
    set parameters [lcsram16x16_cross_defaults]
    dict set parameters idle_wwl $idle_wwl
    set rows [dict get $block rows]
    set columns [dict get $block columns]
    dict set parameters rows $rows
    dict set parameters columns $columns

    # wire-only leaves everywhere but the cross
    lassign [lcsram16x16_cross_sites $rows $columns] cross_row cross_column
    set sites {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {$row != $cross_row && $column != $cross_column} {
                lappend sites [list $row $column]
            }
        }
    }
    dict set parameters wire_sites $sites

    set leaf [cell_frame lcsram_bit {WBL WWL RBL RWL VCC VDD VSS} {}]
    set strip [cell_frame lcsram_tap {} {}]
    cell_frame lcsram_bit_wire {} {}
    lassign [dict get $leaf abutment] x1 y1 x2 y2
    dict set parameters pitch [list [snap [expr {$x2 - $x1}]] [snap [expr {$y2 - $y1}]]]
    lassign [dict get $strip abutment] x1 y1 x2 y2
    dict set parameters tap_width [snap [expr {$x2 - $x1}]]
    dict set parameters leaf $leaf
    dict set parameters strip [dict create straps [tap_strip_straps [dict create width [dict get $parameters tap_width]]]]
    dict set parameters wwl [cell_frame wwl_driver {WWL_IN WWL VDD VSS} {}]
    dict set parameters idle [cell_frame $idle_wwl {WWL_IN WWL VDD VSS} {}]
    dict set parameters driver [cell_frame rwl_driver {RWL_IN WR WWL RWL VCC VDD VSS} {}]
    dict set parameters delay [cell_frame write_delay {WEN WR VDD VSS} {}]
    dict set parameters precharge [cell_frame rbl_precharge {RBL PCHN VDD VSS} {}]
    dict set parameters sense [cell_frame sense_inverter {RBL DOUT VDD VSS} {}]
    dict set parameters writer [cell_frame wbl_driver {DIN WEN WBL VCC VDD VSS} {}]
    return $parameters
}

proc esktile::lcsram16x16_cross_check {parameters} {
    tiler_check [dict filter $parameters script {key value} {dict exists [tiler_defaults] $key}]
    if {[dict get $parameters tap_cell] eq ""} {
        error "lcsram16x16_cross: the slice needs its tap strips"
    }
    if {[dict get $parameters ring]} {
        error "lcsram16x16_cross: the ring goes round the periphery too, so the tiler draws none"
    }
    if {[dict get $parameters idle_wwl] ni {wwl_driver wwl_hold}} {
        error "lcsram16x16_cross: idle_wwl = [dict get $parameters idle_wwl] is not wwl_driver or wwl_hold"
    }
    if {[frame_size [dict get $parameters idle]] ne [frame_size [dict get $parameters wwl]]} {
        error "lcsram16x16_cross: [dict get $parameters idle_wwl] is [frame_size [dict get $parameters idle]] um,\
            not the WWL driver's [frame_size [dict get $parameters wwl]] um"
    }
    lassign [dict get $parameters pitch] width height
    foreach {name side size} [list wwl height $height driver height $height precharge width $width \
            sense width $width writer width $width] {
        lassign [dict get $parameters $name abutment] x1 y1 x2 y2
        set value [expr {$side eq "width" ? $x2 - $x1 : $y2 - $y1}]
        if {abs($value - $size) > 1e-6} {
            error "lcsram16x16_cross: the $name cell's $side is $value, not the leaf's $size"
        }
    }

    # the write delay sits in the corner under the driver columns, its VSS
    # rail on the sense row's, with room above it for the WR jog
    lassign [frame_size [dict get $parameters delay]] delay_width delay_height
    set room [expr {[lindex [frame_size [dict get $parameters wwl]] 0] + [lindex [frame_size [dict get $parameters driver]] 0]
        - [dict get $parameters delay_space]}]
    if {$delay_width > $room + 1e-6} {
        error "lcsram16x16_cross: the write delay is $delay_width um wide, over the $room um under the drivers"
    }
    set room [expr {[lindex [frame_size [dict get $parameters precharge]] 1] + [lindex [frame_size [dict get $parameters sense]] 1]
        - 4 * [rule via_size]}]
    if {$delay_height > $room + 1e-6} {
        error "lcsram16x16_cross: the write delay is $delay_height um high, over the $room um beside the sense and precharge rows"
    }
    return $parameters
}

# Size {width height} of a frame's abutment box
proc esktile::frame_size {frame} {
    lassign [dict get $frame abutment] x1 y1 x2 y2
    return [list [snap [expr {$x2 - $x1}]] [snap [expr {$y2 - $y1}]]]
}

proc esktile::lcsram16x16_cross_draw {parameters} {
    dict with parameters {}
    begin
    set layout [tiler_layout $parameters]
    tiler_draw [dict filter $parameters script {key value} {dict exists [tiler_defaults] $key}]

    lassign $pitch width height
    lassign [frame_size $wwl] wwl_width
    lassign [frame_size $driver] driver_width
    lassign [frame_size $delay] delay_width delay_height
    set precharge_height [lindex [frame_size $precharge] 1]
    set sense_height [lindex [frame_size $sense] 1]
    set writer_height [lindex [frame_size $writer] 1]
    set x_span {apply {{box} {list [lindex $box 0] [lindex $box 2]}}}
    set y_span {apply {{box} {list [lindex $box 1] [lindex $box 3]}}}
    lassign [dict get $layout core] array_left array_bottom array_right array_top

    # WWL and RWL drivers left of the first strip, mirrored with their rows
    set driver_left [snap [expr {$array_left - $driver_width}]]
    set wwl_left [snap [expr {$driver_left - $wwl_width}]]
    lassign [lcsram16x16_cross_sites $rows $columns] cross_row
    set row 0
    foreach row_place [dict get $layout rows] {
        lassign $row_place y flip
        set wwl_cell [expr {$row == $cross_row ? "wwl_driver" : $idle_wwl}]
        tiler_place $wwl_cell wwl_driver_r$row $wwl_left $y $wwl_width $height 0 $flip
        tiler_place rwl_driver rwl_driver_r$row $driver_left $y $driver_width $height 0 $flip
        incr row
    }

    # precharge, sense and WBL driver under every column, mirrored with their columns
    set precharge_bottom [snap [expr {$array_bottom - $precharge_height}]]
    set sense_bottom [snap [expr {$precharge_bottom - $sense_height}]]
    set writer_bottom [snap [expr {$sense_bottom - $writer_height}]]
    set column 0
    foreach column_place [dict get $layout columns] {
        lassign $column_place x flip
        tiler_place rbl_precharge rbl_precharge_c$column $x $precharge_bottom $width $precharge_height $flip 0
        tiler_place sense_inverter sense_inverter_c$column $x $sense_bottom $width $sense_height $flip 0
        tiler_place wbl_driver wbl_driver_c$column $x $writer_bottom $width $writer_height $flip 0
        incr column
    }

    # write delay in the corner, its VSS rail on the sense row's
    set delay_left [snap [expr {$array_left - $delay_space - $delay_width}]]
    tiler_place write_delay write_delay $delay_left $sense_bottom $delay_width $delay_height 0 0

    set core_left $wwl_left
    set core_bottom $writer_bottom
    set core_right $array_right
    set core_top $array_top
    set ring_left [snap [expr {$core_left - $ring_gap}]]
    set ring_bottom [snap [expr {$core_bottom - $ring_gap}]]
    set ring_right [snap [expr {$core_right + $ring_gap}]]
    set ring_top [snap [expr {$core_top + $ring_gap}]]
    set edge_left [snap [expr {$ring_left - $ring_width - $pin_length}]]
    set edge_bottom [snap [expr {$ring_bottom - $ring_width - $pin_length}]]
    set pin_right [expr {$ring_left - $ring_width}]
    set pin_top [expr {$ring_bottom - $ring_width}]
    set first_column [lindex [dict get $layout columns] 0 0]
    set pins {}

    # periphery rails, PCHN, WEN and VCC across the strips' gaps; VSS on to the ring
    set rails {}
    foreach {frame bottom names} [list $precharge $precharge_bottom {VDD VSS PCHN} $sense $sense_bottom {VDD VSS} \
            $writer $writer_bottom {VDD VSS WEN VCC}] {
        foreach name $names {
            lassign [{*}$y_span [dict get $frame port $name]] y1 y2
            lappend rails $name [list [snap [expr {$bottom + $y1}]] [snap [expr {$bottom + $y2}]]]
        }
    }
    set straps [dict get $strip straps]
    set strap_width [dict get $straps width]
    foreach {name span} $rails {
        lassign $span y1 y2
        set layer [expr {$name in {PCHN WEN VCC} ? "m3" : "m1"}]
        foreach x [dict get $layout taps] {
            rect $layer $x $y1 [expr {$x + $tap_width}] $y2
        }
        if {$name eq "VSS"} {
            rect m1 $ring_left $y1 $first_column $y2
            rect m1 $core_right $y1 $ring_right $y2
        }
        if {$name in {PCHN WEN}} {
            rect m3 $edge_left $y1 $first_column $y2
            dict set pins $name [list m3 $edge_left $y1 $pin_right $y2]
        }
    }

    # strip straps down through the gaps, joined to the periphery rails
    # The straps run past the bottom rail to enclose its vias, as in the strip.
    set via [rule via_size]
    set strap_bottom [snap [expr {$core_bottom - $via / 2.0 - [rule via_endcap]}]]
    foreach x [dict get $layout taps] {
        foreach name {VSS VDD VCC} {
            set x1 [snap [expr {$x + [dict get $straps $name]}]]
            rect m2 $x1 $strap_bottom [expr {$x1 + $strap_width}] $array_bottom
        }
        foreach {name span} $rails {
            if {$name ni {VSS VDD VCC}} continue
            set x1 [snap [expr {$x + [dict get $straps $name]}]]
            set y1 [snap [expr {([lindex $span 0] + [lindex $span 1] - $via) / 2.0}]]
            rect [expr {$name eq "VCC" ? "via2" : "via1"}] $x1 $y1 [expr {$x1 + $via}] [expr {$y1 + $via}]
        }
    }
    foreach name {VCC VDD} {
        set x1 [snap [expr {[lindex [dict get $layout taps] 0] + [dict get $straps $name]}]]
        rect m2 $x1 $edge_bottom [expr {$x1 + $strap_width}] $core_bottom
        dict set pins $name [list m2 $x1 $edge_bottom [expr {$x1 + $strap_width}] $pin_top]
    }
    dict set pins VSS [list m1 [expr {$ring_left - $ring_width}] $ring_bottom $ring_left $ring_top]

    # array VSS rails to the ring on both sides
    set vss_rails {}
    foreach row_place [dict get $layout rows] {
        lassign $row_place y flip
        lappend vss_rails [tiler_span [{*}$y_span [dict get $leaf port VSS]] $y $height $flip]
    }
    foreach span [lsort -unique $vss_rails] {
        rect m1 $ring_left [lindex $span 0] $core_left [lindex $span 1]
        rect m1 $core_right [lindex $span 0] $ring_right [lindex $span 1]
    }

    # write delay: VDD along its top rail to the first strip's VDD strap
    lassign [{*}$y_span [dict get $delay port VDD]] y1 y2
    set y1 [snap [expr {$sense_bottom + $y1}]]
    set y2 [snap [expr {$sense_bottom + $y2}]]
    set x1 [snap [expr {[lindex [dict get $layout taps] 0] + [dict get $straps VDD]}]]
    rect m1 [expr {$delay_left + $delay_width}] $y1 [expr {$x1 + $via + [rule via_endcap]}] $y2
    set y_via [snap [expr {($y1 + $y2 - $via) / 2.0}]]
    rect via1 $x1 $y_via [expr {$x1 + $via}] [expr {$y_via + $via}]

    # WEN: from the pin row down its left end to the write delay's track
    lassign [{*}$y_span [dict get $delay port WEN]] y1 y2
    set wen_top [snap [expr {$sense_bottom + $y2}]]
    set wen [dict get $pins WEN]
    set m3_width [expr {[lindex $wen 4] - [lindex $wen 2]}]
    rect m3 $delay_left [lindex $wen 2] [expr {$delay_left + $m3_width}] $wen_top

    # WR: from the write delay's pin over the corner and up the driver column
    lassign [dict get $delay port WR] x1 y1 x2 y2
    set x1 [snap [expr {$delay_left + $x1}]]
    set x2 [snap [expr {$delay_left + $x2}]]
    set wr_from [snap [expr {$sense_bottom + $y2}]]
    lassign [{*}$x_span [dict get $driver port WR]] wr1 wr2
    set wr1 [snap [expr {$driver_left + $wr1}]]
    set wr2 [snap [expr {$driver_left + $wr2}]]
    set jog [snap [expr {$wr_from + 2 * $via}]]
    set jog_width [expr {$x2 - $x1}]
    rect m2 $x1 $wr_from $x2 [expr {$jog + $jog_width}]
    rect m2 [expr {min($x1, $wr1)}] $jog [expr {max($x2, $wr2)}] [expr {$jog + $jog_width}]
    rect m2 $wr1 $jog $wr2 $array_bottom

    # WBL down to its driver; DIN and DOUT out at the bottom
    set column 0
    foreach column_place [dict get $layout columns] {
        lassign $column_place x flip
        lassign [tiler_span [{*}$x_span [dict get $leaf port WBL]] $x $width $flip] x1 x2
        rect m2 $x1 $sense_bottom $x2 $array_bottom
        lassign [tiler_span [{*}$x_span [dict get $sense port DOUT]] $x $width $flip] x1 x2
        set top [snap [expr {$sense_bottom + [lindex [dict get $sense port DOUT] 3]}]]
        rect m2 $x1 $edge_bottom $x2 $top
        dict set pins DOUT$column [list m2 $x1 $edge_bottom $x2 $pin_top]
        lassign [tiler_span [{*}$x_span [dict get $writer port DIN]] $x $width $flip] x1 x2
        set top [snap [expr {$writer_bottom + [lindex [dict get $writer port DIN] 3]}]]
        rect m2 $x1 $edge_bottom $x2 $top
        dict set pins DIN$column [list m2 $x1 $edge_bottom $x2 $pin_top]
        incr column
    }

    # WWL_IN and RWL_IN into their drivers from the left, over the WWL
    # driver; WWL on over the RWL driver into the array
    set row 0
    foreach row_place [dict get $layout rows] {
        lassign $row_place y flip
        lassign [tiler_span [{*}$y_span [dict get $wwl port WWL_IN]] $y $height $flip] y1 y2
        set right [snap [expr {$wwl_left + [lindex [dict get $wwl port WWL_IN] 2]}]]
        rect m3 $edge_left $y1 $right $y2
        dict set pins WWL_IN$row [list m3 $edge_left $y1 $pin_right $y2]
        lassign [tiler_span [{*}$y_span [dict get $wwl port WWL]] $y $height $flip] y1 y2
        set left [snap [expr {$wwl_left + [lindex [dict get $wwl port WWL] 0]}]]
        rect m3 $left $y1 $array_left $y2
        lassign [tiler_span [{*}$y_span [dict get $driver port RWL_IN]] $y $height $flip] y1 y2
        set right [snap [expr {$driver_left + [lindex [dict get $driver port RWL_IN] 2]}]]
        rect m3 $edge_left $y1 $right $y2
        dict set pins RWL_IN$row [list m3 $edge_left $y1 $pin_right $y2]
        incr row
    }

    place 0 0 0 0
    guard_ring_draw [guard_ring_check [dict create box [list $ring_left $ring_bottom $ring_right $ring_top] width $ring_width]]

    set extents [list $edge_left $edge_bottom [expr {$ring_right + $ring_width}] [expr {$ring_top + $ring_width}]]
    return [tile_close $pins [lcsram16x16_cross_ports $rows $columns] $extents]
}
