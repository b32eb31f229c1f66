# tiler: a leaf cell in rows and columns, with tap strips and a guard ring

namespace eval esktile {}

# pitch is the leaf's abutment box {width height}, tap_width the strip's.
# wire_sites lists {row column} places that get wire_cell instead of cell.
proc esktile::tiler_defaults {} {
    return {
        cell "" pitch {0 0} rows 1 columns 1
        mirror_rows 1 mirror_columns 1
        tap_cell "" tap_width 0 tap_every 8
        ring 1 ring_gap 0.80 ring_width 0.30
        wire_cell "" wire_sites {}
    }
}

proc esktile::tiler_check {parameters} {
    keys_check tiler [tiler_defaults] $parameters
    dict with parameters {}

    if {$cell eq ""} {
        error "tiler: no cell to tile"
    }
    foreach key {rows columns tap_every} {
        set value [dict get $parameters $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "tiler: $key = $value is not a positive whole number"
        }
    }
    foreach key {mirror_rows mirror_columns ring} {
        if {![string is boolean -strict [dict get $parameters $key]]} {
            error "tiler: $key = [dict get $parameters $key] is not 0 or 1"
        }
    }
    foreach {key value} [list pitch.width [lindex $pitch 0] pitch.height [lindex $pitch 1] \
                             tap_width $tap_width ring_gap $ring_gap ring_width $ring_width] {
        length_check tiler $key $value 0
    }
    if {[llength $pitch] != 2 || [lindex $pitch 0] <= 0 || [lindex $pitch 1] <= 0} {
        error "tiler: pitch = $pitch is not a width and a height"
    }

    # A strip meets mirrored columns on the edge they share, never a leaf's other side.
    if {$tap_cell ne ""} {
        if {$tap_width <= 0} {
            error "tiler: tap_width = $tap_width, but a tap cell is given"
        }
        if {$mirror_columns && ($tap_every % 2 || $columns % 2)} {
            error "tiler: with mirrored columns, tap_every = $tap_every and columns = $columns must be even"
        }
    }
    if {$wire_sites ne {} && $wire_cell eq ""} {
        error "tiler: wire_sites are given without a wire_cell"
    }
    foreach site $wire_sites {
        lassign $site row column
        if {[llength $site] != 2 || ![string is integer -strict $row] || ![string is integer -strict $column]
                || $row < 0 || $row >= $rows || $column < 0 || $column >= $columns} {
            error "tiler: wire site $site is not a {row column} inside $rows x $columns"
        }
    }
    return $parameters
}

# Where everything goes, in um from the lower left of the first strip or column
proc esktile::tiler_layout {parameters} {
    dict with parameters {}
    lassign $pitch width height

    set x 0.0
    set taps {}
    set column_list {}
    for {set column 0} {$column < $columns} {incr column} {
        if {$tap_cell ne "" && $column % $tap_every == 0} {
            lappend taps [snap $x]
            set x [expr {$x + $tap_width}]
        }
        lappend column_list [list [snap $x] [expr {$mirror_columns && $column % 2}]]
        set x [expr {$x + $width}]
    }
    if {$tap_cell ne ""} {
        lappend taps [snap $x]
        set x [expr {$x + $tap_width}]
    }
    set row_list {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend row_list [list [snap [expr {$row * $height}]] [expr {$mirror_rows && $row % 2}]]
    }
    set core [list 0.0 0.0 [snap $x] [snap [expr {$rows * $height}]]]
    set ring_box {}
    if {$ring} {
        lassign $core x1 y1 x2 y2
        set ring_box [list [snap [expr {$x1 - $ring_gap}]] [snap [expr {$y1 - $ring_gap}]] \
                           [snap [expr {$x2 + $ring_gap}]] [snap [expr {$y2 + $ring_gap}]]]
    }
    return [dict create columns $column_list rows $row_list taps $taps core $core ring_box $ring_box]
}

# A span {a b} of the leaf's frame, placed at offset in a mirrored or plain slot
proc esktile::tiler_span {span offset size mirrored} {
    lassign $span a b
    if {$mirrored} {
        return [list [snap [expr {$offset + $size - $b}]] [snap [expr {$offset + $size - $a}]]]
    }
    return [list [snap [expr {$offset + $a}]] [snap [expr {$offset + $b}]]]
}

proc esktile::tiler_place {cell name x y width height flip_x flip_y} {
    variable origin
    lassign $origin ox oy
    if {[catch {cellname property $cell FIXED_BBOX} abutment] || [llength $abutment] != 4} {
        error "tiler: cell $cell has no abutment box"
    }
    set orientation [lindex {0 v h 180} [expr {2 * $flip_x + $flip_y}]]
    set parent_x [expr {$ox + $x + ($flip_x ? $width : 0)}]
    set parent_y [expr {$oy + $y + ($flip_y ? $height : 0)}]
    lassign $abutment left bottom
    box [um $parent_x]um [um $parent_y]um [um $parent_x]um [um $parent_y]um
    getcell $cell $orientation child ${left}um ${bottom}um parent [um $parent_x]um [um $parent_y]um
    identify $name
}

proc esktile::tiler_draw {parameters} {
    dict with parameters {}
    begin
    set layout [tiler_layout $parameters]
    lassign $pitch width height

    # leaf cells
    set row 0
    foreach row_place [dict get $layout rows] {
        lassign $row_place y flip_y
        set column 0
        foreach column_place [dict get $layout columns] {
            lassign $column_place x flip_x
            set leaf [expr {[list $row $column] in $wire_sites ? $wire_cell : $cell}]
            tiler_place $leaf ${leaf}_r${row}_c${column} $x $y $width $height $flip_x $flip_y
            incr column
        }
        incr row
    }

    # tap strips, mirrored with their rows only
    set strip 0
    foreach x [dict get $layout taps] {
        set row 0
        foreach row_place [dict get $layout rows] {
            lassign $row_place y flip_y
            tiler_place $tap_cell ${tap_cell}_r${row}_s${strip} $x $y $tap_width $height 0 $flip_y
            incr row
        }
        incr strip
    }
    grow {*}[dict get $layout core]

    if {$ring} {
        place 0 0 0 0
        guard_ring_draw [guard_ring_check [dict create box [dict get $layout ring_box] width $ring_width]]
    }

    return [finish]
}

# The end of a tile's draw: its ports in netlist order, and the abutment box
# over the ring and the pin stubs
proc esktile::tile_close {pins ports extents} {
    foreach name $ports {
        pin $name {*}[dict get $pins $name]
    }
    variable origin
    lassign $origin ox oy
    lassign $extents x1 y1 x2 y2
    property FIXED_BBOX [format "%.3f %.3f %.3f %.3f" [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
    finish
    return $extents
}

# NAME0 to NAME(count - 1) for each name in turn, as bus ports are listed
proc esktile::numbered_ports {names count} {
    set ports {}
    foreach name $names {
        for {set index 0} {$index < $count} {incr index} {
            lappend ports $name$index
        }
    }
    return $ports
}
