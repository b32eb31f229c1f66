package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
lappend auto_path $root
package require esktile
source [file join $root blocks lcsram_array16x16.tcl]
source [file join $root blocks lcsram16x16_cross.tcl]

set array [dict merge [esktile::tiler_defaults] {
    cell lcsram_bit pitch {4.06 3.38} rows 16 columns 16
    tap_cell lcsram_tap tap_width 1.20 tap_every 8 ring_gap 0.80
}]

# Runs SCRIPT inside Magic with esktile loaded and returns what it printed after "result:"
proc in_magic {script} {
    global root rcfile
    set path [file join [temporaryDirectory] in_magic.tcl]
    set channel [open $path w]
    puts $channel "lappend auto_path [list $root]"
    puts $channel "package require esktile"
    puts $channel "cd [list [temporaryDirectory]]"
    puts $channel $script
    puts $channel "quit -noprompt"
    close $channel
    catch {exec magic -dnull -noconsole -rcfile $rcfile $path </dev/null 2>@1} log
    file delete $path
    set lines {}
    foreach {all line} [regexp -all -inline -line {^result: (.*)$} $log] {
        lappend lines $line
    }
    return $lines
}

proc tiler_verdict {changes} {
    global array
    if {[catch {esktile::tiler_check [dict merge $array $changes]} message]} {
        return $message
    }
    return ok
}

test tiler-layout-taps {strips at every eighth column and at both ends, hand sum of the pitches} -body {
    # 3 strips of 1.20 and 16 columns of 4.06: 3.60 + 64.96 = 68.56 wide,
    # 16 rows of 3.38 = 54.08 high, ring 0.80 outside that.
    set layout [esktile::tiler_layout $array]
    list [dict get $layout taps] [lindex [dict get $layout columns] 0] [lindex [dict get $layout columns] 1] \
        [lindex [dict get $layout columns] 8] [lindex [dict get $layout columns] 15] \
        [lindex [dict get $layout rows] 1] [dict get $layout core] [dict get $layout ring_box]
} -result {{0.0 33.68 67.36} {1.2 0} {5.26 1} {34.88 0} {63.3 1} {3.38 1} {0.0 0.0 68.56 54.08} {-0.8 -0.8 69.36 54.88}}

test tiler-layout-plain {no strips and no mirroring} -body {
    set layout [esktile::tiler_layout [dict merge $array {tap_cell "" columns 3 rows 2 mirror_rows 0 mirror_columns 0 ring 0}]]
    list [dict get $layout taps] [dict get $layout columns] [dict get $layout rows] [dict get $layout core] [dict get $layout ring_box]
} -result {{} {{0.0 0} {4.06 0} {8.12 0}} {{0.0 0} {3.38 0}} {0.0 0.0 12.18 6.76} {}}

test tiler-span {a span of the leaf lands mirrored or plain} -body {
    list [esktile::tiler_span {0.68 0.88} 6.76 3.38 0] [esktile::tiler_span {0.68 0.88} 3.38 3.38 1]
} -result {{7.44 7.64} {5.88 6.08}}

test tiler-check-good {the array's tiling passes} -body {
    tiler_verdict {}
} -result ok

test tiler-check-odd-strips {a strip that would meet a leaf's other side stops the build} -body {
    tiler_verdict {tap_every 7}
} -result {tiler: with mirrored columns, tap_every = 7 and columns = 16 must be even}

test tiler-check-odd-columns {an odd column count with strips stops the build} -body {
    tiler_verdict {columns 15}
} -result {tiler: with mirrored columns, tap_every = 8 and columns = 15 must be even}

test tiler-check-wire-outside {a wire site outside the array stops the build} -body {
    tiler_verdict {wire_cell lcsram_bit_wire wire_sites {{16 0}}}
} -result {tiler: wire site 16 0 is not a {row column} inside 16 x 16}

test tiler-check-wire-no-cell {wire sites without a wire cell stop the build} -body {
    tiler_verdict {wire_sites {{0 0}}}
} -result {tiler: wire_sites are given without a wire_cell}

test tiler-check-off-grid {an off-grid ring gap stops the build} -body {
    tiler_verdict {ring_gap 0.802}
} -result {tiler: ring_gap = 0.802 is off the 0.005 um grid}

test tiler-check-missing-key {a missing parameter is named} -body {
    catch {esktile::tiler_check [dict remove $array tap_every]} message
    set message
} -result {tiler: missing parameter tap_every}

test tap-strip-width {the strip is as narrow as its three straps allow, and no narrower} -body {
    # straps 3 x 0.20 + 2 x 0.21 spacing + 2 x 0.005 grid = 1.03 um, over the
    # 2 x (0.33 - 0.105) + 0.30 = 0.75 um that the ties need
    in_magic {
        foreach width {1.03 1.025} {
            if {[catch {esktile::tap_strip_check [dict replace [esktile::tap_strip_defaults] width $width]} message]} {
                puts "result: $message"
            } else {
                puts "result: ok"
            }
        }
    }
} -result {ok {tap_strip: width = 1.025 is under the 1.030 um that the ties and straps need}}

test tap-strip-bad-span {a rail that is not a span stops the build} -body {
    in_magic {
        catch {esktile::tap_strip_check [dict replace [esktile::tap_strip_defaults] vdd_rail {2.6 2.36}]} message
        puts "result: $message"
    }
} -result {{tap_strip: vdd_rail = 2.6 2.36 is not a span {y1 y2}}}

test guard-ring-checks {a ring too narrow for its contacts, off grid or around nothing stops the build} -body {
    in_magic {
        foreach change {{width 0.30} {width 0.295} {box {0 0 10.002 10}} {box {0 0 0 10}}} {
            if {[catch {esktile::guard_ring_check [dict merge [esktile::guard_ring_defaults] $change]} message]} {
                puts "result: $message"
            } else {
                puts "result: ok"
            }
        }
    }
} -result {ok {guard_ring: width = 0.295 is under the 0.300 um of a contact and its enclosure} {guard_ring: 10.002 is off the 0.005 um grid} {guard_ring: box = 0 0 0 10 is empty}}

test tiler-wire-site {a wire site gets the wire-only leaf, and the small tile is clean} -body {
    # 2 strips of 1.20 and 2 columns of 4.03 = 10.46 wide, 2 rows of the leaf's
    # height, then 0.80 gap and 0.30 ring on every side; three leaves of six devices
    foreach cell {lcsram_bit lcsram_bit_wire lcsram_tap} {
        file copy -force [file join $root build mag $cell.mag] [temporaryDirectory]
    }
    set result [in_magic {
        units microns
        load lcsram_bit -silent
        load lcsram_bit_wire -silent
        load lcsram_tap -silent
        lassign [dict get [esktile::cell_frame lcsram_bit {} {}] abutment] x1 y1 x2 y2
        set width [esktile::snap [expr {$x2 - $x1}]]
        set height [esktile::snap [expr {$y2 - $y1}]]
        load wire_tile -silent
        box 0 0 0 0
        set extents [esktile::tiler_draw [dict merge [esktile::tiler_defaults] [list \
            cell lcsram_bit pitch [list $width $height] rows 2 columns 2 tap_cell lcsram_tap \
            tap_width 1.20 tap_every 2 wire_cell lcsram_bit_wire wire_sites {{0 1}}]]]
        puts "result: [lmap value $extents {format %.3f $value}] [format %.3f [expr {2 * $height + 1.1}]]"
        select top cell
        drc catchup
        puts "result: [drc list count total]"
        puts "result: [lsort [cellname list childinst wire_tile]]"
        extract all
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice
        set channel [open wire_tile.spice]
        puts "result: [llength [regexp -all -line -inline {^[MXmx]\S*\s.*$} [read $channel]]]"
        close $channel
    }]
    foreach cell {lcsram_bit lcsram_bit_wire lcsram_tap} {
        file delete [file join [temporaryDirectory] $cell.mag]
    }
    foreach file [glob -nocomplain -directory [temporaryDirectory] wire_tile.* *.ext] {
        file delete $file
    }
    set result
} -result {{-1.100 -1.100 11.560 8.760 8.760} 0 {lcsram_bit_r0_c0 lcsram_bit_r1_c0 lcsram_bit_r1_c1 lcsram_bit_wire_r0_c1 lcsram_tap_r0_s0 lcsram_tap_r0_s1 lcsram_tap_r1_s0 lcsram_tap_r1_s1} 18}

test array-extents {the array is the tiling, the ring and the pin stubs} -body {
    # left and bottom: 0.80 gap + 0.30 ring + 0.60 pins = 1.70 outside the core;
    # right 68.08 + 1.10, top 16 x 3.83 = 61.28 + 1.10
    set channel [open [file join $root build lcsram_array16x16.layout.log]]
    set log [read $channel]
    close $channel
    regexp -line {^make_layout: lcsram_array16x16 (.*) um, magic drc (\d+)$} $log -> extents count
    list $extents $count
} -result {{-1.700 -1.700 69.180 62.380} 0}

test cross-extents {the cross slice is the tiling, the driver columns, the periphery rows, the ring and the pin stubs} -body {
    # left: 4.965 RWL and 9.285 WWL driver columns, then 0.80 gap + 0.30 ring
    # + 0.60 pins = 15.95; bottom: 2.18 precharge + 2.88 sense + 3.58 WBL
    # driver + 1.70 = 10.34; right and top as the array
    set channel [open [file join $root build lcsram16x16_cross.layout.log]]
    set log [read $channel]
    close $channel
    regexp -line {^make_layout: lcsram16x16_cross (.*) um, magic drc (\d+)$} $log -> extents count
    list $extents $count
} -result {{-15.950 -10.340 69.180 62.380} 0}

test cross-ports {the cross slice's ports are in netlist order} -body {
    set ports [esktile::lcsram16x16_cross_ports 16 16]
    list [llength $ports] [lrange $ports 15 16] [lrange $ports 47 48] [lrange $ports end-4 end]
} -result {69 {RWL_IN15 WWL_IN0} {DIN15 DOUT0} {WEN PCHN VCC VDD VSS}}

test cross-sites {the devices of the cross slice stand in the last row and the last column} -body {
    esktile::lcsram16x16_cross_sites 16 16
} -result {15 15}

test array-latchup-hand {the worst LU.b distance on the array is the hand figure} -body {
    # Every leaf holds a substrate tie row on its VSS edge, so the farthest N+
    # is the top of MW, the widest NMOS, not a point between the tap strips:
    # 0.15 + 0.33 tie to FET + 0.70 MW = 1.18 um, less the tie row's top at
    # 0.15 = 1.03 um. A tieless leaf would be set by the 33.44 um tap pitch
    # instead.
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    catch {exec $python [file join $root checks latchup_check.py] \
        [file join $root build gds lcsram_array16x16.gds] lcsram_array16x16 2>@1} log
    regexp -line {worst N\+ to substrate tie (\S+) um} $log -> worst
    expr {abs($worst - (0.15 + 0.33 + 0.70 - 0.15)) <= 0.002}
} -result 1

test array-ports {the array's ports are in netlist order} -body {
    set ports [esktile::lcsram_array16x16_ports 16 16]
    list [llength $ports] [lrange $ports 0 1] [lrange $ports 31 33] [lrange $ports end-2 end]
} -result {67 {WBL0 WBL1} {RBL15 WWL0 WWL1} {VCC VDD VSS}}

cleanupTests
