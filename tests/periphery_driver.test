package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
lappend auto_path $root
package require esktile
source [file join $root blocks rwl_driver.tcl]

# Outside Magic the kit's ruleset is missing, so the pure geometry runs on a
# copy of the numbers it needs, which driver-kit-rules holds to the kit.
set driver_rules {
    contact_size 0.16 diff_surround 0.07 diff_poly_space 0.07 poly_spacing 0.18 gate_extension 0.18
    sub_surround 0.31 poly_surround 0.07 metal_surround 0.05 metal_spacing 0.18 diff_spacing 0.21 via_size 0.20
}
namespace eval ::sg13g2 {}
set ::sg13g2::ruleset $driver_rules

proc driver_formatted {value} {
    if {[string is double -strict $value]} {
        return [format %.3f $value]
    }
    return [lmap item $value {driver_formatted $item}]
}

proc driver_complaint {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

# the output pull-up of the dict, and the driver at the dict's sizes in the bit cell's frame
set pull_up {type p w 1.00 l 0.13 fingers 4 gate_gap 0.11 poly_below 0.77 poly_above 0.18}
set driver {
    in_p {w 1.00 l 0.13 fingers 1} in_n {w 0.50 l 0.13 fingers 1}
    wr_p {w 1.00 l 0.13 fingers 1} wr_n {w 0.50 l 0.13 fingers 1}
    out_p {w 4.00 l 0.13 fingers 4} out_n {w 1.00 l 0.13 fingers 2}
    height 3.78 vss_rail {-0.12 0.12} vdd_rail {3.66 3.9} ptie_row {-0.15 0.15} ntie_row {3.63 3.93}
    nwell {1.49 4.17} vcc_track {0.68 0.88} wwl_track {1.48 1.68} rwl_track {2.55 2.75} tie_inset 0.25
    input {RWL_IN rwl_track} output {RWL rwl_track} source {VCC vcc_track} write {WR WWL wwl_track}
    with_pull_up 1
}

# folded_device

test folded-pull-up {the four fingers of MPO are the hand sum of the rules} -body {
    # contacts every 0.16 + 2 * 0.11 + 0.13 = 0.51 from 0.07, gates 0.07 + 0.16 + 0.11 = 0.34
    # after each, strip end 2.11 + 0.16 + 0.07 = 2.34, contact row (1.00 - 0.16) / 2 = 0.42
    set layout [esktile::folded_device_layout [esktile::folded_device_check $pull_up]]
    set view {}
    foreach key {gate_x contact_x contact_y diffusion pads extents} {
        lappend view $key [driver_formatted [dict get $layout $key]]
    }
    set view
} -result {gate_x {0.340 0.850 1.360 1.870} contact_x {0.070 0.580 1.090 1.600 2.110} contact_y 0.420 diffusion {0.000 0.000 2.340 1.000} pads {} extents {0.000 -0.770 2.340 1.180}}

test folded-one-finger {one finger is a device contacted on both sides} -body {
    driver_formatted [dict get [esktile::folded_device_layout [dict replace $pull_up fingers 1]] diffusion]
} -result {0.000 0.000 0.810 1.000}

test folded-defaults {the defaults pass} -body {
    driver_complaint {esktile::folded_device_check [esktile::folded_device_defaults]}
} -result ok

test folded-limits {each size one grid step past its limit stops the draw} -body {
    set results {}
    foreach change {{w 0.145} {l 0.125} {gate_gap 0.105} {w 0.20 gate_gap 0.135} {poly_below 0.175} {poly_above 0.175}} {
        lappend results [driver_complaint {esktile::folded_device_check [dict replace $pull_up {*}$change]}]
    }
    join $results \n
} -result {folded_device: w = 0.145 is under the 0.15 um minimum (Act.a)
folded_device: l = 0.125 is under the 0.13 um minimum (Gat.a)
folded_device: gate_gap = 0.105 is under the 0.11 um minimum (Cnt.f)
folded_device: gate_gap = 0.135 is under the 0.14 um minimum (Gat.d, contact pads beside a 0.20 um strip)
folded_device: poly_below = 0.175 is under the 0.18 um minimum (Gat.c)
folded_device: poly_above = 0.175 is under the 0.18 um minimum (Gat.c)}

test folded-fingers {a finger count that is not a positive whole number stops the draw} -body {
    list [driver_complaint {esktile::folded_device_check [dict replace $pull_up fingers 0]}] \
        [driver_complaint {esktile::folded_device_check [dict replace $pull_up fingers 1.5]}] \
        [driver_complaint {esktile::folded_device_check [dict remove $pull_up fingers]}]
} -result {{folded_device: fingers = 0 is not a positive whole number} {folded_device: fingers = 1.5 is not a positive whole number} {folded_device: missing parameter fingers}}

# rwl_driver checks

test driver-params-pass {the driver at the dict's sizes passes its check} -body {
    driver_complaint {esktile::rwl_driver_check $driver}
} -result ok

test driver-fold {an output device folds into the fewest fingers that fit its row and the grid} -body {
    # 1.00 in a 0.70 um row needs 2, 2.00 needs 3 but 0.667 is off the grid, so 4
    list [esktile::word_driver_fold 1.00 1 0.70] [esktile::word_driver_fold 2.00 1 0.70] \
        [esktile::word_driver_fold 4.00 4 1.50]
} -result {2 4 4}

test driver-rows {the rows and the room between them come from the bit cell's spans} -body {
    # NMOS from 0.15 + 0.33 = 0.48, the RWL_IN pad 0.07 over its 0.98 top, the X bar
    # 0.18 over the pad, and the PMOS row down from 3.63 - 0.33 = 3.30
    set rows [esktile::word_driver_rows $driver]
    lmap key {n_bottom n_top tab bar bar_top p_bottom p_top} {driver_formatted [dict get $rows $key]}
} -result {0.480 0.980 1.050 1.530 1.830 2.300 3.300}

test driver-nmos-room {a pull-down finger one grid step over the 0.70 um NMOS row stops the draw} -body {
    list [driver_complaint {esktile::rwl_driver_check [dict replace $driver out_n {w 0.70 l 0.13 fingers 1}]}] \
        [driver_complaint {esktile::rwl_driver_check [dict replace $driver out_n {w 0.705 l 0.13 fingers 1}]}]
} -result {ok {rwl_driver: out_n.w per finger = 0.705 is over the 0.70 um that the NMOS row holds}}

test driver-pmos-room {a pull-up one grid step too wide for the pad and bar below it stops the draw} -body {
    # 0.98 + 0.07 + 0.30 + 0.18 + 0.30 + 0.07 = 1.90, so 3.30 - 1.90 = 1.40 um
    list [driver_complaint {esktile::rwl_driver_check [dict replace $driver in_p {w 1.40 l 0.13 fingers 1} wr_p {w 1.40 l 0.13 fingers 1}]}] \
        [driver_complaint {esktile::rwl_driver_check [dict replace $driver in_p {w 1.405 l 0.13 fingers 1} wr_p {w 1.405 l 0.13 fingers 1}]}]
} -result {ok {rwl_driver: the PMOS row starts at 1.895 um, under the 1.900 um that the RWL_IN pad and the X bar below it need}}

test driver-narrow {a finger one grid step under a contact pad stops the draw} -body {
    list [driver_complaint {esktile::rwl_driver_check [dict replace $driver in_n {w 0.30 l 0.13 fingers 1} wr_n {w 0.30 l 0.13 fingers 1}]}] \
        [driver_complaint {esktile::rwl_driver_check [dict replace $driver in_n {w 0.295 l 0.13 fingers 1} wr_n {w 0.295 l 0.13 fingers 1}]}]
} -result {ok {rwl_driver: in_n.w per finger = 0.295 is under the 0.3 um minimum (the narrowest this cell draws with a contact inside the device)}}

test driver-gate-columns {each inverter is one gate column, so its lengths must agree} -body {
    list [driver_complaint {esktile::rwl_driver_check [dict replace $driver in_n {w 0.50 l 0.15 fingers 1}]}] \
        [driver_complaint {esktile::rwl_driver_check [dict replace $driver in_p {w 1.00 l 0.13 fingers 2}]}] \
        [driver_complaint {esktile::rwl_driver_check [dict replace $driver wr_n {w 0.50 l 0.15 fingers 1}]}]
} -result {{rwl_driver: in_p.l = 0.13 and in_n.l = 0.15 differ, and the cell draws both on one gate column} {rwl_driver: in_p has 2 fingers, and each input device is drawn as one gate} {rwl_driver: in_n.l = 0.13 and wr_n.l = 0.15 differ, and the cell draws both on one gate column}}

test driver-write-strips {the write devices share a strip with the input device, so their widths must agree} -body {
    list [driver_complaint {esktile::rwl_driver_check [dict replace $driver wr_n {w 0.55 l 0.13 fingers 1}]}] \
        [driver_complaint {esktile::rwl_driver_check [dict replace $driver wr_p {w 0.90 l 0.13 fingers 1}]}]
} -result {{rwl_driver: in_n.w = 0.50 and wr_n.w = 0.55 differ, and the cell draws both on one strip} {rwl_driver: in_p.w = 1.00 and wr_p.w = 0.90 differ, and the cell draws both on one strip}}

test driver-aoi-columns {the gate gap grows from 0.11 until the WR pad fits between the WWL pad and X} -body {
    # WWL pad centre 0.175 + 0.16 + g + 0.065, WR pad one 0.30 pad and a 0.18
    # space right of it, and 0.30 / 2 + 0.18 short of X's contact at
    # 0.175 + 2 * (0.29 + 2g): 0.48 + 0.33 <= 0.355 + 3g first holds at g = 0.155
    set columns [esktile::word_driver_aoi_columns $driver]
    lmap key {gap pitch contacts gates wwl_center wr_center} {driver_formatted [dict get $columns $key]}
} -result {0.155 0.600 {0.175 0.775 1.375 1.975} {0.490 1.090 1.690} 0.555 1.035}

test driver-tracks {a pin on a track another pin takes, or off the tracks, stops the draw} -body {
    list [driver_complaint {esktile::rwl_driver_check [dict replace $driver write {WR WWL vcc_track}]}] \
        [driver_complaint {esktile::rwl_driver_check [dict replace $driver input {RWL_IN wwl_track}]}] \
        [driver_complaint {esktile::rwl_driver_check [dict replace $driver source {VCC ptie_row}]}]
} -result {{rwl_driver: output, source and write pins share a track ({rwl_track vcc_track vcc_track})} {rwl_driver: the input's wwl_track is taken by another pin} {rwl_driver: source = {VCC ptie_row} is not a pin name and one of vcc_track, vss_rail}}

# in Magic

set scratch [file join [temporaryDirectory] periphery_driver]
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

test driver-kit-rules {the stand-in numbers are the kit's} -body {
    set names [lmap {name value} $driver_rules {set name}]
    set log [driver_magic [file join $root tests cases kit_rules.tcl] [list RULES $names]]
    regexp -line {^kit_rules: (.*)$} $log -> kit
    expr {$kit eq [lmap item $driver_rules {set item}]}
} -result 1

test driver-drawn {the driver is drawn at the leaf's height with no Magic rule error} -body {
    # The 2.00 um MNO in four fingers ends the cell: its last source column,
    # half a contact and half a via past it, the via's 0.05 endcap and a whole
    # 0.21 Metal2 space to the edge give 4.965.
    driver_make lcsram_bit
    driver_make lcsram_tap
    lassign [driver_make rwl_driver] failed log
    regexp {make_layout: rwl_driver (.*) um, magic drc (\d+)} $log -> extents count
    list $failed $extents $count [lsort [glob -nocomplain -directory $scratch -tails */rwl_driver.*]]
} -result {0 {0.000 0.000 4.965 3.830} 0 {gds/rwl_driver.gds mag/rwl_driver.mag}}

test driver-devices {MNO is folded into four fingers and MPO drawn as four, so Magic extracts fourteen devices} -setup driver_cells -body {
    set log [driver_magic [file join $root tests cases extract_devices.tcl] \
        [list MAG [file join $scratch mag] CELLS rwl_driver]]
    regexp -all -inline -line {^extract_devices: .*$} $log
} -result {{extract_devices: rwl_driver 14}}

test driver-ports {the ports are in netlist order on their metal, WWL and WR across the cell} -setup driver_cells -body {
    dict get [driver_shapes rwl_driver] labels
} -result {RWL_IN {metal3 0.000 2.600 2.205 2.800} WR {metal2 0.935 0.000 1.135 3.830} WWL {metal3 0.000 1.530 4.965 1.730} RWL {metal3 3.015 2.600 4.965 2.800} VCC {metal3 0.000 0.680 4.965 0.880} VDD {metal1 0.000 3.710 4.965 3.950} VSS {metal1 0.000 -0.120 4.965 0.120}}

test driver-strobe-line {no other Metal2 of the cell comes within a Metal2 space of WR} -setup driver_cells -body {
    set shapes [driver_shapes rwl_driver]
    lassign [lrange [dict get $shapes labels WR] 1 end] left - right
    set near {}
    foreach box [dict get $shapes metal2] {
        lassign $box x1 y1 x2 y2
        if {$x1 == $left && $x2 == $right} continue
        if {$x2 > $left - 0.21 + 1e-6 && $x1 < $right + 0.21 - 1e-6} {
            lappend near $box
        }
    }
    set near
} -result {}

test driver-wwl-drop {WWL drops from its track through one via2 and one via1 to the write gates} -setup driver_cells -body {
    # the stack sits on the WWL gate at 0.49 + 0.065, the via 0.10 either side
    # Magic cuts the via1 under the poly contact into pieces, so the pieces are
    # taken together.
    set shapes [driver_shapes rwl_driver]
    set drops {}
    foreach layer {via1 via2} {
        set inside [lmap box [dict get $shapes $layer] {
            if {[lindex $box 1] < 1.53 || [lindex $box 3] > 1.73} continue
            set box
        }]
        set x1 [tcl::mathfunc::min {*}[lmap box $inside {lindex $box 0}]]
        set x2 [tcl::mathfunc::max {*}[lmap box $inside {lindex $box 2}]]
        lappend drops $layer [list $x1 $x2]
    }
    set drops
} -result {via1 {0.455 0.655} via2 {0.455 0.655}}

test driver-stack {two drivers mirrored about X have no Magic rule error} -setup driver_cells -body {
    # n-well 0.24 past both sides, tie rows 0.15 past both rails
    driver_rows rwl_driver
} -result {5.205 7.81 0}

test driver-mirrored {the driver beside its mirror image about Y, in both rows, has no Magic rule error} -setup driver_cells -body {
    driver_mirrored rwl_driver
} -result 0

test driver-strip {drivers beside the tap strip and a leaf, both rows and the WWL line, have no Magic rule error} -setup driver_cells -body {
    # 4.965 + 1.20 + 4.03 = 10.195
    driver_rows {rwl_driver lcsram_tap lcsram_bit} {1.53 1.73}
} -result {10.195 7.81 0}

test driver-beside-wwl {the wwl_driver on the left of the rwl_driver, both rows and the RWL_IN feed-through, has no Magic rule error} -setup driver_cells -body {
    # 9.285 + 4.965 and the n-well 0.24 past the right edge
    list [driver_rows {wwl_driver rwl_driver}] [driver_rows {wwl_driver rwl_driver} {2.60 2.80}]
} -result {{14.49 7.81 0} {14.49 7.81 0}}

test driver-too-wide {input devices one grid step over the NMOS row stop the build with the device named} -setup driver_cells -body {
    set block [driver_block too_wide {rwl_in_n w 0.755 rwl_wr_n w 0.755}]
    lassign [driver_make rwl_driver $block] failed log
    list $failed [regexp {rwl_driver: in_n.w per finger = 0.755 is over the 0.75 um that the NMOS row holds} $log]
} -result {1 1}

file delete -force $scratch
namespace delete ::sg13g2
cleanupTests
