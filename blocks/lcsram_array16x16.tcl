# lcsram_array16x16: the bit array of the LCSRAM block, with tap strips and guard ring

namespace eval esktile {}

proc esktile::lcsram_array16x16_defaults {} {
    return [dict merge [tiler_defaults] {
        cell lcsram_bit tap_cell lcsram_tap tap_every 8
        ring_gap 0.80 ring_width 0.30 pin_length 0.60
        leaf {} strip {}
    }]
}

proc esktile::lcsram_array16x16_params {block} {
    set parameters [lcsram_array16x16_defaults]
    dict set parameters rows [dict get $block rows]
    dict set parameters columns [dict get $block columns]
    set leaf [cell_frame lcsram_bit {WBL WWL RBL RWL VCC VDD VSS} {}]
    set strip [cell_frame lcsram_tap {} {}]
    lassign [dict get $leaf abutment] x1 y1 x2 y2
    dict set parameters pitch [list [snap [expr {$x2 - $x1}]] [snap [expr {$y2 - $y1}]]]
    lassign [dict get $strip abutment] x1 y1 x2 y2
    dict set parameters tap_width [snap [expr {$x2 - $x1}]]
    dict set parameters leaf $leaf
    dict set parameters strip [dict create straps [tap_strip_straps [dict create width [dict get $parameters tap_width]]]]
    return $parameters
}

proc esktile::lcsram_array16x16_check {parameters} {
    tiler_check [dict filter $parameters script {key value} {dict exists [tiler_defaults] $key}]
    if {[dict get $parameters tap_cell] eq "" || ![dict get $parameters ring]} {
        error "lcsram_array16x16: the array needs its tap strips and guard ring"
    }
    return $parameters
}

proc esktile::lcsram_array16x16_draw {parameters} {
    dict with parameters {}
    begin
    set layout [tiler_layout $parameters]
    tiler_draw [dict filter $parameters script {key value} {dict exists [tiler_defaults] $key}]

    lassign $pitch width height
    lassign [dict get $layout core] core_left core_bottom core_right core_top
    lassign [dict get $layout ring_box] ring_left ring_bottom ring_right ring_top
    set edge_left [snap [expr {$ring_left - $ring_width - $pin_length}]]
    set edge_bottom [snap [expr {$ring_bottom - $ring_width - $pin_length}]]
    set x_span {apply {{box} {list [lindex $box 0] [lindex $box 2]}}}
    set y_span {apply {{box} {list [lindex $box 1] [lindex $box 3]}}}

    # VSS rails join the ring on both sides; VDD rails stop inside it
    set rails {}
    foreach row_place [dict get $layout rows] {
        lassign $row_place y flip
        lappend rails [tiler_span [{*}$y_span [dict get $leaf port VSS]] $y $height $flip]
    }
    foreach span [lsort -unique $rails] {
        rect m1 $ring_left [lindex $span 0] $core_left [lindex $span 1]
        rect m1 $core_right [lindex $span 0] $ring_right [lindex $span 1]
    }

    # bit lines out through the bottom of the ring
    set pins {}
    foreach name {WBL RBL} {
        set column 0
        foreach column_place [dict get $layout columns] {
            lassign $column_place x flip
            lassign [tiler_span [{*}$x_span [dict get $leaf port $name]] $x $width $flip] x1 x2
            rect m2 $x1 $edge_bottom $x2 $core_bottom
            dict set pins $name$column [list m2 $x1 $edge_bottom $x2 [expr {$ring_bottom - $ring_width}]]
            incr column
        }
    }

    # word lines out through the left of the ring
    foreach name {WWL RWL} {
        set row 0
        foreach row_place [dict get $layout rows] {
            lassign $row_place y flip
            lassign [tiler_span [{*}$y_span [dict get $leaf port $name]] $y $height $flip] y1 y2
            rect m3 $edge_left $y1 $core_left $y2
            dict set pins $name$row [list m3 $edge_left $y1 [expr {$ring_left - $ring_width}] $y2]
            incr row
        }
    }

    # VCC and VDD straps of every strip out through the bottom
    set strap_width [dict get $strip straps width]
    foreach name {VCC VDD} {
        foreach x [dict get $layout taps] {
            set x1 [snap [expr {$x + [dict get $strip straps $name]}]]
            rect m2 $x1 $edge_bottom [expr {$x1 + $strap_width}] $core_bottom
        }
        set x1 [snap [expr {[lindex [dict get $layout taps] 0] + [dict get $strip straps $name]}]]
        dict set pins $name [list m2 $x1 $edge_bottom [expr {$x1 + $strap_width}] [expr {$ring_bottom - $ring_width}]]
    }
    dict set pins VSS [list m1 [expr {$ring_left - $ring_width}] $ring_bottom $ring_left $ring_top]

    set extents [list $edge_left $edge_bottom [expr {$ring_right + $ring_width}] [expr {$ring_top + $ring_width}]]
    return [tile_close $pins [lcsram_array16x16_ports $rows $columns] $extents]
}

proc esktile::lcsram_array16x16_ports {rows columns} {
    return [concat [numbered_ports {WBL RBL} $columns] [numbered_ports {WWL RWL} $rows] {VCC VDD VSS}]
}
