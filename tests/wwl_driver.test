package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
lappend auto_path $root
package require esktile
source [file join $root blocks wwl_driver.tcl]
source [file join $root blocks wwl_hold.tcl]

# Outside Magic the kit's ruleset is missing, so the pure geometry runs on a
# copy of the numbers it needs, which wwl-kit-rules holds to the kit.
set driver_rules {
    contact_size 0.16 diff_surround 0.07 diff_poly_space 0.07 poly_spacing 0.18 gate_extension 0.18
    sub_surround 0.31 poly_surround 0.07 metal_surround 0.05 metal_spacing 0.18 diff_spacing 0.21 via_size 0.20
}
namespace eval ::sg13g2 {}
set ::sg13g2::ruleset $driver_rules

proc driver_complaint {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

# the driver at the dict's sizes in the bit cell's frame
set driver {
    in_p {w 1.00 l 0.13 fingers 1} in_n {w 0.50 l 0.13 fingers 1} wr_p {} wr_n {}
    out_p {w 8.00 l 0.13 fingers 8} out_n {w 1.00 l 0.13 fingers 2}
    height 3.78 vss_rail {-0.12 0.12} vdd_rail {3.66 3.9} ptie_row {-0.15 0.15} ntie_row {3.63 3.93}
    nwell {1.49 4.17} vcc_track {0.68 0.88} wwl_track {1.48 1.68} rwl_track {2.55 2.75} tie_inset 0.25
    input {WWL_IN wwl_track} output {WWL wwl_track} source {VSS vss_rail} write {}
    with_pull_up 1
}

# checks

test wwl-params-pass {the driver at the dict's sizes passes its check} -body {
    driver_complaint {esktile::wwl_driver_check $driver}
} -result ok

test wwl-defaults {WWL_IN and WWL share the WWL track, and the pull-down's source is VSS} -body {
    dict filter [esktile::wwl_driver_defaults] key input output source write
} -result {input {WWL_IN wwl_track} output {WWL wwl_track} source {VSS vss_rail} write {}}

test wwl-pmos-room {an input pull-up one grid step too wide for the pad and bar below it stops the draw} -body {
    # 0.98 + 0.07 + 0.30 + 0.18 + 0.30 + 0.07 = 1.90, so 3.30 - 1.90 = 1.40 um
    list [driver_complaint {esktile::wwl_driver_check [dict replace $driver in_p {w 1.40 l 0.13 fingers 1}]}] \
        [driver_complaint {esktile::wwl_driver_check [dict replace $driver in_p {w 1.405 l 0.13 fingers 1}]}]
} -result {ok {wwl_driver: the PMOS row starts at 1.895 um, under the 1.900 um that the WWL_IN pad and the X bar below it need}}

# in Magic

set scratch [file join [temporaryDirectory] wwl_driver]
file delete -force $scratch

proc driver_make {cell {block {}}} {
    global root rcfile scratch
    if {$block eq ""} {
        set block [file join $root blocks lcsram16x16.tcl]
    }
    set ::env(BLOCK) $block
    set ::env(CELL) $cell
    set ::env(OUT) $scratch
    set failed [catch {exec magic -dnull -noconsole -rcfile $rcfile \
        [file join $root tools make_layout.tcl] </dev/null 2>@1} log]
    array unset ::env BLOCK
    array unset ::env CELL
    array unset ::env OUT
    return [list $failed $log]
}

proc driver_magic {script variables} {
    global rcfile
    foreach {name value} $variables {
        set ::env($name) $value
    }
    catch {exec magic -dnull -noconsole -rcfile $rcfile $script </dev/null 2>@1} log
    foreach {name value} $variables {
        array unset ::env $name
    }
    return $log
}

proc driver_cells {} {
    global scratch
    foreach cell {lcsram_bit lcsram_tap rwl_driver wwl_driver} {
        if {![file exists [file join $scratch mag $cell.mag]]} {
            driver_make $cell
        }
    }
}

# Places the row of cells twice, the upper row mirrored; returns the top right corner and the rule count
proc driver_rows {cells {track {}}} {
    global root scratch
    set variables [list MAG [file join $scratch mag] CELLS $cells]
    if {$track ne ""} {
        lappend variables TRACK $track
    }
    set log [driver_magic [file join $root tests cases rwl_driver_rows.tcl] $variables]
    regexp {rwl_driver_rows: (\S+) (\S+) (\S+) (\S+) drc (\d+)} $log -> x1 y1 x2 y2 count
    return [list $x2 $y2 $count]
}

# The cell, its mirror image about Y, and both again mirrored about X above; returns the rule count
proc driver_mirrored {cell} {
    global root scratch
    set log [driver_magic [file join $root tests cases column_stack.tcl] \
        [list ROOT $root MAG [file join $scratch mag] COLUMNS 2 ROWS [list [list $cell 0] [list $cell 1]]]]
    regexp -line {^column_stack: \S+ \S+ \S+ \S+ drc (\d+)$} $log -> count
    return $count
}

# Labels and Metal2 rectangles of a drawn cell in um, from its .mag file
proc driver_shapes {cell} {
    global scratch
    set channel [open [file join $scratch mag $cell.mag]]
    set lines [split [read $channel] \n]
    close $channel
    set unit 0.005
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        }
    }
    set section {}
    set shapes [dict create metal2 {} metal3 {} via1 {} via2 {} labels {}]
    set scaled {apply {{unit box} {lmap value $box {format %.3f [expr {$value * $unit}]}}}}
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        if {[dict exists $shapes $section] && [regexp {^rect (.*)$} $line -> box]} {
            dict lappend shapes $section [{*}$scaled $unit $box]
        }
        if {[regexp {^rlabel (\S+) (\S+ \S+ \S+ \S+) \S+ (\S+)$} $line -> layer box name]} {
            dict set shapes labels $name [list $layer {*}[{*}$scaled $unit $box]]
        }
    }
    return $shapes
}

# The committed dict with periphery devices changed, each ROLE KEY VALUE
proc driver_block {name changes} {
    global root scratch
    set block [esktile::block_load [file join $root blocks lcsram16x16.tcl]]
    foreach {role key value} $changes {
        dict set block periphery $role $key $value
    }
    file mkdir $scratch
    set path [file join $scratch $name.tcl]
    set channel [open $path w]
    puts $channel [list dict create {*}$block]
    close $channel
    return $path
}

test wwl-kit-rules {the stand-in numbers are the kit's} -body {
    set names [lmap {name value} $driver_rules {set name}]
    set log [driver_magic [file join $root tests cases kit_rules.tcl] [list RULES $names]]
    regexp -line {^kit_rules: (.*)$} $log -> kit
    expr {$kit eq [lmap item $driver_rules {set item}]}
} -result 1

test wwl-drawn {the driver is drawn at the leaf's height with no Magic rule error} -body {
    # 0.105 edge, MPI 0.07 + 0.16 + 0.11 + 0.13 + 0.11, the shared VDD contact
    # 0.16, sixteen MPO fingers of 0.11 + 0.13 + 0.11 + 0.16 to 9.075, and the
    # Metal2 of the last contact column a whole Metal2 space from the edge = 9.285
    driver_make lcsram_bit
    driver_make lcsram_tap
    driver_make rwl_driver
    lassign [driver_make wwl_driver] failed log
    regexp {make_layout: wwl_driver (.*) um, magic drc (\d+)} $log -> extents count
    list $failed $extents $count [lsort [glob -nocomplain -directory $scratch -tails */wwl_driver.*]]
} -result {0 {0.000 0.000 9.285 3.830} 0 {gds/wwl_driver.gds mag/wwl_driver.mag}}

test wwl-devices {MPO is drawn as sixteen fingers and MNO folded into two, so Magic extracts twenty devices} -setup driver_cells -body {
    set log [driver_magic [file join $root tests cases extract_devices.tcl] \
        [list MAG [file join $scratch mag] CELLS wwl_driver]]
    regexp -all -inline -line {^extract_devices: .*$} $log
} -result {{extract_devices: wwl_driver 20}}

# wwl_hold, the WWL driver of the cross slice's idle rows

test hold-check {the driver without its pull-up passes its check, and a pull-up flag other than 0 or 1 stops the draw} -body {
    list [driver_complaint {esktile::wwl_hold_check [dict replace $driver with_pull_up 0]}] \
        [driver_complaint {esktile::wwl_hold_check [dict replace $driver with_pull_up 2]}]
} -result {ok {wwl_hold: with_pull_up = 2 is not 0 or 1}}

test hold-drawn {wwl_hold has the driver's footprint and ports, and Magic extracts MPI, MNI and the two MNO fingers} -setup driver_cells -body {
    lassign [driver_make wwl_hold] failed log
    regexp {make_layout: wwl_hold (.*) um, magic drc (\d+)} $log -> extents count
    set devices [driver_magic [file join $root tests cases extract_devices.tcl] \
        [list MAG [file join $scratch mag] CELLS wwl_hold]]
    list $failed $extents $count [regexp -all -inline -line {^extract_devices: .*$} $devices] \
        [expr {[dict get [driver_shapes wwl_hold] labels] eq [dict get [driver_shapes wwl_driver] labels]}]
} -result {0 {0.000 0.000 9.285 3.830} 0 {{extract_devices: wwl_hold 4}} 1}

test wwl-ports {the ports are in netlist order on their metal, WWL out to the right edge} -setup driver_cells -body {
    dict get [driver_shapes wwl_driver] labels
} -result {WWL_IN {metal3 0.000 1.530 0.915 1.730} WWL {metal3 1.365 1.530 9.285 1.730} VDD {metal1 0.000 3.710 9.285 3.950} VSS {metal1 0.000 -0.120 9.285 0.120}}

test wwl-free-tracks {no Metal3 lies on the RWL or VCC track, for the tile's RWL_IN feed-through} -setup driver_cells -body {
    set crossing {}
    foreach box [dict get [driver_shapes wwl_driver] metal3] {
        lassign $box x1 y1 x2 y2
        if {$y2 > 0.68 && $y1 < 0.88 || $y2 > 2.60 && $y1 < 2.80} {
            lappend crossing $box
        }
    }
    set crossing
} -result {}

test wwl-output-vias {the output plate reaches the WWL track through a row of via1 and via2 pairs} -setup driver_cells -body {
    # the plate from X's line end 1.035 + 0.22 to the last drain 8.335 + 0.16,
    # less 0.05 at each end, is 7.14 um and holds 17 vias of 0.20 at 0.42 um
    set shapes [driver_shapes wwl_driver]
    lmap layer {via1 via2} {
        llength [lmap box [dict get $shapes $layer] {
            lassign $box x1 y1 x2 y2
            if {$x1 < 1.255 || $y1 != 1.530 || $y2 != 1.730} continue
            set box
        }]
    }
} -result {17 17}

test wwl-stack {two drivers mirrored about X have no Magic rule error} -setup driver_cells -body {
    # n-well 0.24 past both sides, tie rows 0.15 past both rails
    driver_rows wwl_driver
} -result {9.525 7.81 0}

test wwl-mirrored {the driver beside its mirror image about Y, in both rows, has no Magic rule error} -setup driver_cells -body {
    driver_mirrored wwl_driver
} -result 0

test wwl-beside-rwl {the wwl_driver on the left of the rwl_driver in both rows, with either feed-through, has no Magic rule error} -setup driver_cells -body {
    # 9.285 + 4.965 and the n-well 0.24 past the right edge; RWL_IN over the
    # wwl_driver, then WWL over the rwl_driver
    list [driver_rows {wwl_driver rwl_driver} {2.60 2.80}] [driver_rows {wwl_driver rwl_driver} {1.53 1.73}]
} -result {{14.49 7.81 0} {14.49 7.81 0}}

test wwl-too-wide {an input pull-down one grid step too wide for the full-height input pull-up stops the build with the pad named} -setup driver_cells -body {
    set block [driver_block too_wide {wwl_in_p w 1.45 wwl_in_n w 0.505}]
    lassign [driver_make wwl_driver $block] failed log
    list $failed [regexp {wwl_driver: the PMOS row starts at 1.900 um, under the 1.905 um that the WWL_IN pad} $log] \
        [file exists [file join $scratch mag wwl_driver.mag]]
} -result {1 1 0}

test wwl-pull-up-too-wide {an input pull-up one grid step too wide stops the build with the pad named} -setup driver_cells -body {
    set block [driver_block too_wide {wwl_in_p w 1.455}]
    lassign [driver_make wwl_driver $block] failed log
    list $failed [regexp {wwl_driver: the PMOS row starts at 1.895 um, under the 1.900 um that the WWL_IN pad} $log]
} -result {1 1}

file delete -force $scratch
namespace delete ::sg13g2
cleanupTests
