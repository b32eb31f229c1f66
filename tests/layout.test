package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
lappend auto_path $root
package require esktile

# Draws CELL of BLOCK into a scratch folder, emptied first unless FRESH is 0;
# returns exit status, files written, log
proc draw {block cell {fresh 1}} {
    global root rcfile
    set out [file join [temporaryDirectory] layout_[file rootname [file tail $block]]]
    if {$fresh} {
        file delete -force $out
    }
    set env_before [array get ::env]
    set ::env(BLOCK) $block
    set ::env(CELL) $cell
    set ::env(OUT) $out
    set failed [catch {exec magic -dnull -noconsole -rcfile $rcfile \
        [file join $root tools make_layout.tcl] </dev/null 2>@1} log]
    array unset ::env BLOCK
    array unset ::env CELL
    array unset ::env OUT
    set files [lsort [glob -nocomplain -directory $out -tails */*]]
    return [list $failed $files $log]
}

test layout-good {the bit cell is drawn with no Magic rule error} -body {
    lassign [draw [file join $root blocks lcsram16x16.tcl] lcsram_bit] failed files log
    list $failed $files [regexp {magic drc 0\M} $log]
} -result {0 {gds/lcsram_bit.gds mag/lcsram_bit.mag} 1}

# The committed dict with MN1's source set, and optionally the pull-up, both
# pull-downs and the write device resized (W and L of each), and MN2's W apart
proc study_block {name mn1_source {sizes {}} {mn2_w {}}} {
    global root
    set block [esktile::block_load [file join $root blocks lcsram16x16.tcl]]
    dict set block mn1_source $mn1_source
    foreach roles {pull_up {pull_down_n1 pull_down_n2} write} {w l} $sizes {
        if {$w ne ""} {
            foreach role $roles {
                dict set block devices $role w $w
                dict set block devices $role l $l
            }
        }
    }
    if {$mn2_w ne ""} {
        dict set block devices pull_down_n2 w $mn2_w
    }
    set path [file join [temporaryDirectory] $name.tcl]
    set channel [open $path w]
    puts $channel [list dict create {*}$block]
    close $channel
    return $path
}

# Draws CELL of BLOCK; returns exit status, width, height and Magic's rule count
proc pitch {block cell {fresh 1}} {
    lassign [draw $block $cell $fresh] failed files log
    set width {}
    set height {}
    set count {}
    regexp "make_layout: $cell \\S+ \\S+ (\\S+) (\\S+) um, magic drc (\\d+)" $log -> width height count
    return [list $failed $width $height $count]
}

test layout-pitch {the pitch of each variant is the hand sum of the rules at the dict's sizes} -body {
    # VSS width with an MW of L 0.50: 0.105 edge, 0.07 + 0.16 N2 contact, 0.14 to
    # the gate, 0.13 gate, 0.14 + 0.16 + 0.14 VSS contact, 0.13 gate, 0.14 + 0.16
    # N1 contact, 0.11, 0.50 MW, 0.11 + 0.16 + 0.07 WBL contact, 0.21 diffusion
    # space, 0.07 + 0.16 + 0.11 RBL contact, 0.13 MR, 0.11 + 0.16 + 0.07 VCC
    # contact, 0.105 edge = 3.55. The dict's MW of L 0.30 is 0.20 shorter, but
    # the WBL contact is then held by the Metal2 space to the WWL via stack, which
    # gives back 0.17: 3.52
    # WWL width: the VSS contact and MN1's WWL contact each keep 0.14 to their
    # gate, 0.07 enclosure and 0.21 diffusion break between them,
    # so the gates stand 0.95 apart and not 0.44, and the cell is 4.03
    # height of both: 0.15 half tie, 0.33 tie to FET, 0.45 MN2, 0.14 to the
    # first poly contact, 0.30 pad, 0.18 poly space, 0.16 second contact, 0.14
    # to the PMOS strip, 1.50 pull-up, 0.33 FET to tie, 0.15 half tie = 3.83
    list [pitch [study_block study_vss VSS] lcsram_bit] [pitch [study_block study_wwl WWL] lcsram_bit]
} -result {{0 3.520 3.830 0} {0 4.030 3.830 0}}

test layout-alt {lcsram_bit_alt is the bit cell with the other source of MN1} -body {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    set committed [file join $root blocks lcsram16x16.tcl]
    set other [dict get {VSS WWL WWL VSS} [dict get [esktile::block_load $committed] mn1_source]]
    set flipped [study_block study_flipped $other]
    draw $committed lcsram_bit_alt
    draw $flipped lcsram_bit
    catch {exec $python [file join $root tools gds_xor.py] \
        [file join [temporaryDirectory] layout_lcsram16x16 gds lcsram_bit_alt.gds] \
        [file join [temporaryDirectory] layout_study_flipped gds lcsram_bit.gds] 2>@1} log
    regexp -line {^gds_xor: \d+ layers, (\d+) differ$} $log -> differ
    set differ
} -result 0

test layout-mirror {each variant mirrored about X and Y in a 2x2 has no Magic rule error} -body {
    set result {}
    foreach source {VSS WWL} {
        set name study_mirror_[string tolower $source]
        draw [study_block $name $source] lcsram_bit
        set ::env(MAG) [file join [temporaryDirectory] layout_$name mag]
        set ::env(CELLS) [lrepeat 4 lcsram_bit]
        catch {exec magic -dnull -noconsole -rcfile $rcfile \
            [file join $root tests cases mixed_2x2.tcl] </dev/null 2>@1} log
        array unset ::env MAG
        array unset ::env CELLS
        regexp {mixed_2x2: (\S+) (\S+) (\S+) (\S+) drc (\d+)} $log -> x1 y1 x2 y2 count
        lappend result [list $x2 $y2 $count]
    }
    set result
} -result {{7.245 7.81 0} {8.265 7.81 0}}

test layout-study-sizes {the retention study's corner sizes draw with no Magic rule error} -body {
    # Only the PMOS strip grows with the pull-up, so the height is 2.48 + (w - 0.30).
    # The 0.18 um latch gates add 2 x 0.05 to the width. A 0.30 um MW saves only
    # 0.03, because the WBL contact then keeps the metal2 spacing to the WWL via
    # stack (0.13 + 0.21 + 0.10 - 0.08 from the WWL centre), not Cnt.f to the gate.
    set pitches {}
    foreach {name sizes} {
        study_wide_up {0.80 0.13 0.15 0.13 0.50 0.50}
        study_wide_down {0.80 0.13 0.30 0.13 0.50 0.50}
        study_short_write {0.60 0.13 0.20 0.13 0.50 0.30}
        study_long_latch {0.60 0.18 0.15 0.18 0.50 0.50}
    } {
        lappend pitches [pitch [study_block $name VSS $sizes] lcsram_bit]
    }
    set pitches
} -result {{0 3.550 2.980 0} {0 3.550 2.980 0} {0 3.520 2.780 0} {0 3.650 2.780 0}}

test layout-corners {both variants draw with no Magic rule error at every corner of the size range} -body {
    # pull-up W 0.30 and 1.50, pull-down W 0.15 and 0.30, MW W 0.30 and 0.50
    # and L 0.20 and 0.50, all other sizes as in the dict
    set clean 0
    set faults {}
    foreach source {VSS WWL} {
        foreach up {0.30 1.50} {
            foreach down {0.15 0.30} {
                foreach write_w {0.30 0.50} {
                    foreach write_l {0.20 0.50} {
                        set sizes [list $up 0.13 $down 0.13 $write_w $write_l]
                        lassign [pitch [study_block study_corner $source $sizes] lcsram_bit] failed width height count
                        if {$failed || $count ne "0"} {
                            lappend faults [list $source $sizes $failed $count]
                        } else {
                            incr clean
                        }
                    }
                }
            }
        }
    }
    list $clean $faults
} -result {32 {}}

test layout-study-mirror {the widest pull-up mirrored 2x2 beside wire-only leaves has no Magic rule error} -body {
    set result {}
    foreach source {VSS WWL} {
        set name study_wire_[string tolower $source]
        set block [study_block $name $source {0.80 0.13 0.15 0.13 0.50 0.50}]
        draw $block lcsram_bit
        draw $block lcsram_bit_wire 0
        set ::env(MAG) [file join [temporaryDirectory] layout_$name mag]
        set ::env(CELLS) {lcsram_bit lcsram_bit_wire lcsram_bit_wire lcsram_bit}
        catch {exec magic -dnull -noconsole -rcfile $rcfile \
            [file join $root tests cases mixed_2x2.tcl] </dev/null 2>@1} log
        array unset ::env MAG
        array unset ::env CELLS
        regexp {mixed_2x2: (\S+) (\S+) (\S+) (\S+) drc (\d+)} $log -> x1 y1 x2 y2 count
        lappend result [list $x2 $y2 $count]
    }
    set result
} -result {{7.305 6.11 0} {8.325 6.11 0}}

test layout-asymmetric {a wider MN2 draws in both variants, alone and mirrored 2x2 beside wire-only leaves, with no Magic rule error} -body {
    # Height with MN2 at 0.50: 0.15 half tie, 0.33 tie to FET, 0.50 MN2, 0.14
    # to the first poly contact, 0.30 pad, 0.18 poly space, 0.16 second contact
    # and 0.14 to the PMOS strip, 1.50 pull-up, 0.33 and 0.15 = 3.88. At 0.40
    # the contacts fit under the 0.70 MW's n-well edge, as at 0.30, and the
    # height stays 3.78. The width depends on neither.
    set result {}
    foreach source {VSS WWL} {
        foreach mn2 {0.40 0.50} {
            set name study_asym_[string tolower $source]_[string map {. {}} $mn2]
            set block [study_block $name $source {} $mn2]
            lappend result [pitch $block lcsram_bit]
            draw $block lcsram_bit_wire 0
            set ::env(MAG) [file join [temporaryDirectory] layout_$name mag]
            foreach cells {{lcsram_bit lcsram_bit lcsram_bit lcsram_bit} {lcsram_bit lcsram_bit_wire lcsram_bit_wire lcsram_bit}} {
                set ::env(CELLS) $cells
                catch {exec magic -dnull -noconsole -rcfile $rcfile \
                    [file join $root tests cases mixed_2x2.tcl] </dev/null 2>@1} log
                regexp {mixed_2x2: \S+ \S+ \S+ \S+ drc (\d+)} $log -> count
                lappend result $count
            }
            array unset ::env MAG
            array unset ::env CELLS
        }
    }
    set result
} -result {{0 3.520 3.780 0} 0 0 {0 3.520 3.880 0} 0 0 {0 4.030 3.780 0} 0 0 {0 4.030 3.880 0} 0 0}

file delete -force {*}[glob -nocomplain -directory [temporaryDirectory] study_* layout_study_*]

test layout-narrow-read {a read device under 0.15 um stops the build before drawing} -body {
    lassign [draw [file join $root tests cases block_narrow_read.tcl] lcsram_bit] failed files log
    list $failed $files [string match "*devices.read.w = 0.145 is under the 0.15 um minimum*" $log]
} -result {1 {} 1}

test layout-nokit {a made-up model stops the build before drawing} -body {
    lassign [draw [file join $root tests cases block_nokit_model.tcl] lcsram_bit] failed files log
    list $failed $files [string match "*nokit_nmos is not one of*" $log]
} -result {1 {} 1}

test layout-garbled {a garbled block file stops the build} -body {
    lassign [draw [file join $root tests cases block_garbled.tcl] lcsram_bit] failed files
    list $failed $files
} -result {1 {}}

test layout-unknown-cell {a cell with no generator stops the build} -body {
    lassign [draw [file join $root blocks lcsram16x16.tcl] no_such_cell] failed files
    list $failed $files
} -result {1 {}}

# make test runs the target on every cell, so these cases take the bit cells alone
proc klayout_lvs {cdl_dir} {
    global root
    set failed [catch {exec make -C $root --no-print-directory klayout-lvs CDL_DIR=$cdl_dir \
        "CELLS=lcsram_bit lcsram_bit_alt" 2>@1} log]
    return [list $failed [regexp {klayout-lvs: lcsram_bit PASS} $log] [regexp {klayout-lvs: lcsram_bit_alt PASS} $log]]
}

test klayout-lvs-good {the kit's KLayout LVS matches both bit cells to their CDL} -body {
    klayout_lvs build/netlist
} -result {0 1 1}

test klayout-lvs-wrong {a CDL with the read device at a quarter width fails} -body {
    klayout_lvs tests/cases/wrong_cdl
} -result {1 0 0}

test klayout-lvs-missing {a missing CDL fails} -body {
    klayout_lvs tests/cases/no_such_folder
} -result {1 0 0}

test netlist-cdl {the CDL view has the same devices as MOS lines} -body {
    set channel [open [file join $root build netlist lcsram_bit.cdl]]
    set text [read $channel]
    close $channel
    list [llength [regexp -all -inline -line {^M\S+ } $text]] [llength [regexp -all -inline -line {^X} $text]]
} -result {6 0}

cleanupTests
