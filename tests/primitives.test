package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
lappend auto_path $root
package require esktile
source [file join $root blocks lcsram_bit.tcl]

# Outside Magic the kit's ruleset is missing, so the pure geometry runs on a
# copy of the numbers it needs. primitives-kit-rules holds the copy to the kit.
set kit_rules {contact_size 0.16 diff_surround 0.07 diff_poly_space 0.07 poly_spacing 0.18 gate_extension 0.18}
namespace eval ::sg13g2 {}
set ::sg13g2::ruleset $kit_rules

proc formatted {value} {
    if {[string is double -strict $value]} {
        return [format %.3f $value]
    }
    return [lmap item $value {formatted $item}]
}

proc geometry {layout} {
    set view {}
    foreach key {gate_x contact_x contact_y diffusion pads extents} {
        lappend view $key [formatted [dict get $layout $key]]
    }
    return $view
}

proc complaint {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

# the cell's pull-down pair and write device
set latch_pair {type n w 0.15 l 0.13 gate_gap 0.14 gate_space 0.44 poly_below 0.18 poly_above 1.07 contacts {1 1 1}}
set write_stack {type n w 0.50 lengths {0.50} gate_gap {0.11 0.11} gate_space 0.18 poly_below 0.18 poly_above 0.65 contacts {0 1}}

# pure geometry

test pair-latch {the pull-down pair is the hand sum of the rules} -body {
    # gates: 0.07 + 0.16 + 0.14 = 0.37, then 0.37 + 0.13 + 0.44 = 0.94
    # contacts: 0.07, 0.37 + 0.13 + (0.44 - 0.16) / 2 = 0.64, 0.94 + 0.13 + 0.14 = 1.21
    # strip end 1.21 + 0.16 + 0.07 = 1.44, pads 0.16 + 2 * 0.07 = 0.30 tall,
    # contact row (0.30 - 0.16) / 2 = 0.07, poly top 0.15 + 1.07 = 1.22
    geometry [esktile::matched_pair_layout [esktile::matched_pair_check $latch_pair]]
} -result {gate_x {0.370 0.940} contact_x {0.070 0.640 1.210} contact_y 0.070 diffusion {0.000 0.000 1.440 0.150} pads {{0.000 0.000 0.300 0.300} {0.570 0.000 0.870 0.300} {1.140 0.000 1.440 0.300}} extents {0.000 -0.180 1.440 1.220}}

test pair-open-middle {a wide pair without a middle contact keeps only the poly spacing between its gates} -body {
    # gates: 0.07 + 0.16 + 0.11 = 0.34, then 0.34 + 0.13 + 0.18 = 0.65
    # right contact 0.65 + 0.13 + 0.11 = 0.89, strip end 0.89 + 0.16 + 0.07 = 1.12,
    # contact row (0.30 - 0.16) / 2 = 0.07, no pads, poly 0.18 past both sides
    geometry [esktile::matched_pair_layout [esktile::matched_pair_check \
        {type p w 0.30 l 0.13 gate_gap 0.11 gate_space 0.18 poly_below 0.18 poly_above 0.18 contacts {1 0 1}}]]
} -result {gate_x {0.340 0.650} contact_x {0.070 0.890} contact_y 0.070 diffusion {0.000 0.000 1.120 0.300} pads {} extents {0.000 -0.180 1.120 0.480}}

test pair-in-cell {the pull-down pair lands on the cell's contact columns} -body {
    # 0.105 half diffusion space from the cell edge, then N2, VSS and N1 at
    # 0.175, 0.745 and 1.315 as in the layout-pitch sum
    lmap x [dict get [esktile::matched_pair_layout $latch_pair] contact_x] {format %.3f [expr {0.105 + $x}]}
} -result {0.175 0.745 1.315}

test stack-write {the write device is the hand sum of the rules} -body {
    # gate 0.07 + 0.16 + 0.11 = 0.34, WBL contact 0.34 + 0.50 + 0.11 = 0.95,
    # strip end 0.95 + 0.16 + 0.07 = 1.18, contact row (0.50 - 0.16) / 2 = 0.17,
    # poly top 0.50 + 0.65 = 1.15
    geometry [esktile::access_stack_layout [esktile::access_stack_check $write_stack]]
} -result {gate_x 0.340 contact_x 0.950 contact_y 0.170 diffusion {0.000 0.000 1.180 0.500} pads {} extents {0.000 -0.180 1.180 1.150}}

test stack-series {two devices in series keep the poly spacing between their gates} -body {
    # gates 0.07 + 0.16 + 0.11 = 0.34 and 0.34 + 0.13 + 0.18 = 0.65,
    # right contact 0.65 + 0.13 + 0.11 = 0.89, strip end 0.89 + 0.16 + 0.07 = 1.12
    geometry [esktile::access_stack_layout [esktile::access_stack_check \
        {type n w 0.30 lengths {0.13 0.13} gate_gap 0.11 gate_space 0.18 poly_below 0.18 poly_above 0.18 contacts {1 1}}]]
} -result {gate_x {0.340 0.650} contact_x {0.070 0.890} contact_y 0.070 diffusion {0.000 0.000 1.120 0.300} pads {} extents {0.000 -0.180 1.120 0.480}}

test stack-narrow {a narrow stack has contact pads standing out above the strip} -body {
    # gate 0.07 + 0.16 + 0.14 = 0.37, right contact 0.37 + 0.13 + 0.20 = 0.70,
    # strip end 0.70 + 0.16 + 0.07 = 0.93, pads 0.30 tall, poly top 0.15 + 0.18 = 0.33
    geometry [esktile::access_stack_layout [esktile::access_stack_check \
        {type p w 0.15 lengths {0.13} gate_gap {0.14 0.20} gate_space 0.18 poly_below 0.18 poly_above 0.18 contacts {1 1}}]]
} -result {gate_x 0.370 contact_x {0.070 0.700} contact_y 0.070 diffusion {0.000 0.000 0.930 0.150} pads {{0.000 0.000 0.300 0.300} {0.630 0.000 0.930 0.300}} extents {0.000 -0.180 0.930 0.330}}

test stack-grid {a contact that cannot sit centred on the grid keeps its enclosure on both sides} -body {
    # (0.305 - 0.16) / 2 = 0.0725 is half a grid step, so one side gets 0.07 and the other 0.075
    set y [dict get [esktile::access_stack_layout [esktile::access_stack_check \
        [dict replace [esktile::access_stack_defaults] w 0.305]]] contact_y]
    lsort [formatted [list $y [expr {0.305 - 0.16 - $y}]]]
} -result {0.070 0.075}

# checks

test pair-defaults {the defaults pass} -body {
    complaint {esktile::matched_pair_check [esktile::matched_pair_defaults]}
} -result ok

test pair-missing {a missing parameter is named} -body {
    complaint {esktile::matched_pair_check [dict remove $latch_pair gate_space]}
} -result {matched_pair: missing parameter gate_space}

test pair-type {a device type other than n or p stops the draw} -body {
    complaint {esktile::matched_pair_check [dict replace $latch_pair type nmos]}
} -result {matched_pair: type = nmos is not n or p}

test pair-width-under {W one grid step under 0.15 um stops the draw} -body {
    complaint {esktile::matched_pair_check [dict replace $latch_pair w 0.145]}
} -result {matched_pair: w = 0.145 is under the 0.15 um minimum (Act.a)}

test pair-length-under {L one grid step under 0.13 um stops the draw} -body {
    complaint {esktile::matched_pair_check [dict replace $latch_pair l 0.125]}
} -result {matched_pair: l = 0.125 is under the 0.13 um minimum (Gat.a)}

test pair-gap-pads {a narrow strip needs its contact pads 0.07 um off the gate} -body {
    complaint {esktile::matched_pair_check [dict replace $latch_pair gate_gap 0.135]}
} -result {matched_pair: gate_gap = 0.135 is under the 0.14 um minimum (Gat.d, contact pads beside a 0.15 um strip)}

test pair-gap-under {a contact one grid step closer than 0.11 um to the gate stops the draw} -body {
    complaint {esktile::matched_pair_check [dict replace [esktile::matched_pair_defaults] gate_gap 0.105]}
} -result {matched_pair: gate_gap = 0.105 is under the 0.11 um minimum (Cnt.f)}

test pair-space-under {a middle contact needs room for itself and both gate gaps} -body {
    # 0.16 + 2 * 0.11 = 0.38
    complaint {esktile::matched_pair_check [dict replace [esktile::matched_pair_defaults] gate_space 0.375]}
} -result {matched_pair: gate_space = 0.375 is under the 0.38 um minimum (Cnt.f, middle contact)}

test pair-endcap-under {poly one grid step short of the 0.18 um end cap stops the draw} -body {
    complaint {esktile::matched_pair_check [dict replace $latch_pair poly_below 0.175]}
} -result {matched_pair: poly_below = 0.175 is under the 0.18 um minimum (Gat.c)}

test pair-off-grid {a size off the 0.005 um grid stops the draw} -body {
    complaint {esktile::matched_pair_check [dict replace $latch_pair w 0.152]}
} -result {matched_pair: w = 0.152 is off the 0.005 um grid}

test pair-not-number {a size that is not a number stops the draw} -body {
    complaint {esktile::matched_pair_check [dict replace $latch_pair l short]}
} -result {matched_pair: l = short is not a number}

test pair-contacts {the contact flags are three of 0 or 1} -body {
    list [complaint {esktile::matched_pair_check [dict replace $latch_pair contacts {1 1}]}] \
        [complaint {esktile::matched_pair_check [dict replace $latch_pair contacts {1 2 1}]}]
} -result {{matched_pair: contacts = {1 1} is not 3 flags of 0 or 1} {matched_pair: contacts = {1 2 1} is not 3 flags of 0 or 1}}

test pair-stepped {a pair of two widths steps its strip at the far side of the middle contact} -body {
    # gates 0.07 + 0.16 + 0.11 = 0.34 and 0.34 + 0.13 + 0.44 = 0.91, strip end
    # 0.91 + 0.13 + 0.11 + 0.16 + 0.07 = 1.38, middle contact 0.34 + 0.13 + 0.14
    # = 0.61, so the wide left part ends at 0.61 + 0.16 = 0.77 and the wide right
    # part starts at 0.61. The outer contact of the wide device sits at
    # (0.50 - 0.16) / 2 = 0.17 and the others at 0.07, both gates end at 0.68
    set pair {type n w {0.50 0.30} l 0.13 gate_gap 0.11 gate_space 0.44 poly_below 0.18 poly_above 0.18 contacts {1 1 1}}
    set result {}
    foreach w {{0.50 0.30} {0.30 0.50}} {
        set layout [esktile::matched_pair_layout [esktile::matched_pair_check [dict replace $pair w $w]]]
        lappend result [formatted [dict get $layout pads]] [formatted [dict get $layout contacts]] \
            [formatted [lmap box [dict get $layout gates] {lindex $box 3}]] [formatted [dict get $layout extents]]
    }
    set result
} -result {{{0.000 0.000 0.770 0.500}} {{0.070 0.170 0.230 0.330} {0.610 0.070 0.770 0.230} {1.150 0.070 1.310 0.230}} {0.680 0.680} {0.000 -0.180 1.380 0.680} {{0.610 0.000 1.380 0.500}} {{0.070 0.070 0.230 0.230} {0.610 0.070 0.770 0.230} {1.150 0.170 1.310 0.330}} {0.680 0.680} {0.000 -0.180 1.380 0.680}}

test pair-stepped-limits {a stepped pair needs its middle contact and two widths that each hold a contact} -body {
    set pair {type n w {0.50 0.30} l 0.13 gate_gap 0.11 gate_space 0.44 poly_below 0.18 poly_above 0.18 contacts {1 1 1}}
    list [complaint {esktile::matched_pair_check [dict replace $pair contacts {1 0 1} gate_space 0.18]}] \
        [complaint {esktile::matched_pair_check [dict replace $pair w {0.50 0.295}]}] \
        [complaint {esktile::matched_pair_check [dict replace $pair w {0.30 0.145}]}] \
        [complaint {esktile::matched_pair_check [dict replace $pair w {0.30 0.40 0.50}]}] \
        [complaint {esktile::matched_pair_check [dict replace $pair w {0.30 0.30}]}]
} -result {{matched_pair: w = {0.50 0.30} steps the strip, which needs the middle contact} {matched_pair: w = {0.50 0.295} steps the strip, and both widths must be at least the 0.3 um contact pad} {matched_pair: w item 2 = 0.145 is under the 0.15 um minimum (Act.a)} {matched_pair: w = {0.30 0.40 0.50} is not one width or two} ok}

test stack-defaults {the defaults pass} -body {
    complaint {esktile::access_stack_check [esktile::access_stack_defaults]}
} -result ok

test stack-missing {a missing parameter is named} -body {
    complaint {esktile::access_stack_check [dict remove $write_stack lengths]}
} -result {access_stack: missing parameter lengths}

test stack-type {a device type other than n or p stops the draw} -body {
    complaint {esktile::access_stack_check [dict replace $write_stack type nokit]}
} -result {access_stack: type = nokit is not n or p}

test stack-width-under {W one grid step under 0.15 um stops the draw} -body {
    complaint {esktile::access_stack_check [dict replace $write_stack w 0.145]}
} -result {access_stack: w = 0.145 is under the 0.15 um minimum (Act.a)}

test stack-length-under {one gate of a series stack one grid step under 0.13 um is named} -body {
    complaint {esktile::access_stack_check [dict replace $write_stack lengths {0.13 0.125}]}
} -result {access_stack: lengths item 2 = 0.125 is under the 0.13 um minimum (Gat.a)}

test stack-length-off-grid {a gate length off the grid is named} -body {
    complaint {esktile::access_stack_check [dict replace $write_stack lengths {0.502}]}
} -result {access_stack: lengths item 1 = 0.502 is off the 0.005 um grid}

test stack-no-gate {a stack without a gate stops the draw} -body {
    complaint {esktile::access_stack_check [dict replace $write_stack lengths {}]}
} -result {access_stack: lengths is empty, and a stack needs at least one gate}

test stack-gap-under {the end with the short gap is named} -body {
    complaint {esktile::access_stack_check [dict replace $write_stack gate_gap {0.11 0.105}]}
} -result {access_stack: gate_gap right = 0.105 is under the 0.11 um minimum (Cnt.f)}

test stack-gap-open-end {an end without a contact needs no pad gap} -body {
    # only the contacted right end of a narrow stack has a pad beside its gate
    list [complaint {esktile::access_stack_check [dict replace $write_stack w 0.15 gate_gap {0.11 0.14}]}] \
        [complaint {esktile::access_stack_check [dict replace $write_stack w 0.15 gate_gap {0.14 0.11}]}]
} -result {ok {access_stack: gate_gap right = 0.11 is under the 0.14 um minimum (Gat.d, contact pads beside a 0.15 um strip)}}

test stack-gap-count {a gap list of three stops the draw} -body {
    complaint {esktile::access_stack_check [dict replace $write_stack gate_gap {0.11 0.11 0.11}]}
} -result {access_stack: gate_gap = {0.11 0.11 0.11} is not one length or two}

test stack-space-under {gates in series one grid step closer than 0.18 um stop the draw} -body {
    complaint {esktile::access_stack_check [dict replace $write_stack lengths {0.13 0.13} gate_space 0.175]}
} -result {access_stack: gate_space = 0.175 is under the 0.18 um minimum (Gat.b)}

test stack-endcap-under {poly one grid step short of the 0.18 um end cap stops the draw} -body {
    complaint {esktile::access_stack_check [dict replace $write_stack poly_above 0.175]}
} -result {access_stack: poly_above = 0.175 is under the 0.18 um minimum (Gat.c)}

test stack-contacts {the contact flags are two of 0 or 1} -body {
    complaint {esktile::access_stack_check [dict replace $write_stack contacts {yes 1}]}
} -result {access_stack: contacts = {yes 1} is not 2 flags of 0 or 1}

test leaf-devices {the leaf's devices parameter is 0 or 1} -body {
    complaint {esktile::lcsram_bit_check [dict replace [esktile::lcsram_bit_defaults] devices 2]}
} -result {lcsram_bit: devices = 2 is not 0 or 1}

test leaf-mn1-source {the leaf draws MN1's source on VSS or WWL only} -body {
    list [complaint {esktile::lcsram_bit_check [dict replace [esktile::lcsram_bit_defaults] mn1_source RWL]}] \
        [complaint {esktile::lcsram_bit_check [dict remove [esktile::lcsram_bit_defaults] mn1_source]}]
} -result {{lcsram_bit: mn1_source = RWL is not VSS or WWL} {lcsram_bit: missing parameter mn1_source}}

test leaf-pull-downs {the leaf's pull-downs keep one gate length, MN1 no wider than MW, and a shared VSS strip steps only between whole contacts} -body {
    set leaf [dict replace [esktile::lcsram_bit_defaults] wn1 0.30 wn2 0.50 ww 0.70]
    list [complaint {esktile::lcsram_bit_check $leaf}] \
        [complaint {esktile::lcsram_bit_check [dict replace $leaf mn1_source WWL wn1 0.15]}] \
        [complaint {esktile::lcsram_bit_check [dict replace $leaf wn1 0.15]}] \
        [complaint {esktile::lcsram_bit_check [dict replace $leaf wn1 0.75]}] \
        [complaint {esktile::lcsram_bit_check [dict replace $leaf ln2 0.15]}] \
        [complaint {esktile::lcsram_bit_check [dict replace $leaf ln1 0.15]}]
} -result {ok ok {lcsram_bit: pull_down_n1.w = 0.15 and pull_down_n2.w = 0.50 differ, and on a shared VSS contact both must be at least 0.30 um, the height of a contact} {lcsram_bit: pull_down_n1.w = 0.75 is over write.w = 0.70, and MW continues MN1's diffusion} {lcsram_bit: pull_down_n2.l = 0.15 and pull_up.l = 0.13 differ, and the cell draws both on one gate column} {lcsram_bit: pull_down_n1.l = 0.15 and pull_up.l = 0.13 differ, and the cell draws both on one gate column}}

# in Magic

proc magic_run {script variables} {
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

# Draws a cell of the block into one scratch folder; returns exit status and log
proc make_cell {cell} {
    global root
    set out [file join [temporaryDirectory] primitives]
    set ::env(BLOCK) [file join $root blocks lcsram16x16.tcl]
    set ::env(CELL) $cell
    set ::env(OUT) $out
    set failed [catch {exec magic -dnull -noconsole -rcfile $::rcfile \
        [file join $root tools make_layout.tcl] </dev/null 2>@1} log]
    array unset ::env BLOCK
    array unset ::env CELL
    array unset ::env OUT
    return [list $failed $log]
}

set scratch [file join [temporaryDirectory] primitives]
file delete -force $scratch

proc made_cells {} {
    global scratch
    foreach cell {lcsram_bit lcsram_bit_wire} {
        if {![file exists [file join $scratch mag $cell.mag]]} {
            make_cell $cell
        }
    }
}

test primitives-kit-rules {the stand-in numbers are the kit's} -body {
    set log [magic_run [file join $root tests cases kit_rules.tcl] [list RULES [dict keys $kit_rules]]]
    regexp -line {^kit_rules: (.*)$} $log -> kit
    expr {$kit eq $kit_rules}
} -result 1

test wire-drawn {the wire-only leaf is drawn at the leaf's pitch with no Magic rule error} -body {
    make_cell lcsram_bit
    lassign [make_cell lcsram_bit_wire] failed log
    regexp {make_layout: lcsram_bit_wire (.*) um, magic drc (\d+)} $log -> extents count
    list $failed $extents $count [lsort [glob -nocomplain -directory $scratch -tails */lcsram_bit_wire.*]]
} -result {0 {0.000 0.000 4.030 3.830} 0 {gds/lcsram_bit_wire.gds mag/lcsram_bit_wire.mag}}

test wire-no-device {the wire-only leaf extracts to no device, and the leaf to its six} -setup made_cells -body {
    set log [magic_run [file join $root tests cases extract_devices.tcl] \
        [list MAG [file join $scratch mag] CELLS {lcsram_bit lcsram_bit_wire}]]
    regexp -all -inline -line {^extract_devices: .*$} $log
} -result {{extract_devices: lcsram_bit 6} {extract_devices: lcsram_bit_wire 0}}

test wire-beside-leaf {wire-only and normal leaves mirrored 2x2 have no Magic rule error} -setup made_cells -body {
    set log [magic_run [file join $root tests cases mixed_2x2.tcl] \
        [list MAG [file join $scratch mag] CELLS {lcsram_bit lcsram_bit_wire lcsram_bit_wire lcsram_bit}]]
    regexp {mixed_2x2: (\S+) (\S+) (\S+) (\S+) drc (\d+)} $log -> x1 y1 x2 y2 count
    list $x2 $y2 $count
} -result {8.265 7.81 0}

test wire-metal {the wire-only leaf has the leaf's metal, n-well and labels, and no poly} -setup made_cells -body {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    catch {exec $python [file join $root tools gds_xor.py] \
        [file join $scratch gds lcsram_bit.gds] [file join $scratch gds lcsram_bit_wire.gds] 2>@1} log
    set same {}
    foreach layer {8/0 8/25 19/0 10/0 10/25 29/0 30/0 30/25 31/0 189/4} {
        lappend same [regexp -line "^$layer: .* xor 0.000000 um2 in 0 shapes, (\\d+) and \\1 labels$" $log]
    }
    list $same [regexp -line {^5/0: \S+ um2 against 0.0000 um2} $log]
} -result {{1 1 1 1 1 1 1 1 1 1} 1}

file delete -force $scratch
namespace delete ::sg13g2
cleanupTests
