package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
lappend auto_path $root
package require esktile

set scratch [file join [temporaryDirectory] write_column]
file delete -force $scratch

# Draws CELL of BLOCK into the scratch folder; returns exit status, width,
# height, Magic's rule count and the log
proc write_draw {cell {block {}}} {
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
    set width {}
    set height {}
    set count {}
    regexp "make_layout: $cell \\S+ \\S+ (\\S+) (\\S+) um, magic drc (\\d+)" $log -> width height count
    return [list $failed $width $height $count $log]
}

proc write_drawn {} {
    global scratch
    foreach cell {lcsram_bit sense_inverter wbl_driver} {
        if {![file exists [file join $scratch mag $cell.mag]]} {
            write_draw $cell
        }
    }
}

# Runs a Magic script from tests/cases with the given environment
proc write_magic {script variables} {
    global root rcfile
    foreach {name value} $variables {
        set ::env($name) $value
    }
    catch {exec magic -dnull -noconsole -rcfile $rcfile [file join $root tests cases $script] </dev/null 2>@1} log
    foreach {name value} $variables {
        array unset ::env $name
    }
    return $log
}

# Places rows of cells, bottom row first, each {cell mirrored_about_x}, in
# COLUMNS columns with every other one mirrored about Y; returns Magic's rule
# count and the rules it names
proc write_stack {columns rows} {
    global root scratch
    set log [write_magic column_stack.tcl [list ROOT $root MAG [file join $scratch mag] COLUMNS $columns ROWS $rows]]
    set count {}
    regexp -line {^column_stack: \S+ \S+ \S+ \S+ drc (\d+)$} $log -> count
    return [concat $count [regexp -all -inline -line {^column_stack: .*\(\d+\)$} $log]]
}

# Labels with their port numbers, and the Metal2 rectangles, of a drawn cell
# in um. A unit of the .mag file is the abutment width over the drawn width.
proc write_shapes {cell width} {
    global scratch
    set channel [open [file join $scratch mag $cell.mag]]
    set lines [split [read $channel] \n]
    close $channel
    set section {}
    set metal2 {}
    set labels {}
    set ports {}
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        if {[regexp {^string FIXED_BBOX (\S+) \S+ (\S+) \S+$} $line -> x1 x2]} {
            set unit [expr {$width / ($x2 - $x1)}]
        }
        if {$section in {metal2 via1 via2} && [regexp {^rect (.*)$} $line -> box]} {
            lappend metal2 $box
        }
        if {[regexp {^rlabel (\S+) (\S+ \S+ \S+ \S+) \S+ (\S+)$} $line -> layer box name]} {
            lappend labels $name [list $layer {*}$box]
        }
        if {[regexp {^port (\d+) } $line -> number]} {
            lappend ports $number
        }
    }
    set scaled {apply {{unit box} {lmap value $box {format %.3f [expr {$value * $unit}]}}}}
    return [dict create ports $ports \
        metal2 [lmap box $metal2 {{*}$scaled $unit $box}] \
        labels [dict map {name label} $labels {list [lindex $label 0] {*}[{*}$scaled $unit [lrange $label 1 end]]}]]
}

# The committed dict with one periphery device changed
proc write_block {name role key value} {
    global root scratch
    set block [esktile::block_load [file join $root blocks lcsram16x16.tcl]]
    dict set block periphery $role $key $value
    file mkdir $scratch
    set path [file join $scratch $name.tcl]
    set channel [open $path w]
    puts $channel [list dict create {*}$block]
    close $channel
    return $path
}

test write-drawn {the driver is drawn at the column pitch with no Magic rule error} -body {
    # height: 0.15 half n-tie, 0.33 tie to FET, 1.00 pull-up stack, 0.31 + 0.31
    # n-well edges, 1.00 pull-down stack, 0.33 FET to tie, 0.15 half p-tie = 3.58
    write_draw lcsram_bit
    lassign [write_draw wbl_driver] failed width height count log
    list $failed $width $height $count [lsort [glob -nocomplain -directory $scratch -tails */wbl_driver.*]]
} -result {0 4.030 3.580 0 {gds/wbl_driver.gds mag/wbl_driver.mag}}

test write-ports {the ports are in netlist order on their metal} -setup write_drawn -body {
    set shapes [write_shapes wbl_driver 4.03]
    list [dict map {name label} [dict get $shapes labels] {lindex $label 0}] [dict get $shapes ports]
} -result {{DIN metal2 WEN metal3 WBL metal2 VCC metal3 VDD metal1 VSS metal1} {1 2 3 4 5 6}}

test write-frame {DIN, WBL, WEN and VCC sit where the column tile expects them} -setup write_drawn -body {
    set labels [dict get [write_shapes wbl_driver 4.03] labels]
    set result {}
    # DIN from the bottom edge, left of the band of DOUT
    lassign [dict get $labels DIN] layer x1 y1 x2 y2
    lappend result [expr {$y1 == 0 && $x2 <= 0.455 && $x1 >= 0.105}]
    # WBL on the leaf's WBL, up to the top edge
    lappend result [lrange [dict get $labels WBL] 1 end]
    # WEN and VCC across the pitch, at least a line wide and a space apart
    lassign [dict get $labels WEN] layer wen_x1 wen_y1 wen_x2 wen_y2
    lassign [dict get $labels VCC] layer vcc_x1 vcc_y1 vcc_x2 vcc_y2
    lappend result $wen_x1 $wen_x2 $vcc_x1 $vcc_x2 \
        [expr {$wen_y2 - $wen_y1 > 0.2 - 1e-6 && $vcc_y2 - $vcc_y1 > 0.2 - 1e-6 && $vcc_y1 - $wen_y2 > 0.21 - 1e-6}]
} -result {1 {2.655 0.830 2.855 3.580} 0.000 4.030 0.000 4.030 1}

test write-dout-band {no Metal2 comes into the band that DOUT of the sense inverter crosses} -setup write_drawn -body {
    set inside 0
    foreach box [dict get [write_shapes wbl_driver 4.03] metal2] {
        lassign $box x1 y1 x2 y2
        if {$x2 > 0.455 + 1e-6 && $x1 < 1.075 - 1e-6} {
            incr inside
        }
    }
    set inside
} -result 0

test write-devices {Magic extracts the nine devices of the netlist} -setup write_drawn -body {
    set log [write_magic extract_devices.tcl [list MAG [file join $scratch mag] CELLS wbl_driver]]
    regexp -all -inline -line {^extract_devices: .*$} $log
} -result {{extract_devices: wbl_driver 9}}

test write-side-by-side {the driver plain, mirrored about Y and plain again has no Magic rule error} -setup write_drawn -body {
    write_stack 3 {{wbl_driver 0}}
} -result 0

test write-under-sense {the sense inverter above the driver, plain over plain and mirrored over mirrored, has no Magic rule error} -setup write_drawn -body {
    write_stack 3 {{wbl_driver 0} {sense_inverter 0}}
} -result 0

test write-stack-finds {the driver upside down under the sense inverter shows up in Magic's rule check} -setup write_drawn -body {
    # its n-tie row then lands on the sense inverter's substrate tie row
    expr {[lindex [write_stack 2 {{wbl_driver 1} {sense_inverter 0}}] 0] > 0}
} -result 1

test write-clamp-room {a clamp one grid step wider than the NMOS row holds over the DINB track stops the build} -setup write_drawn -body {
    # 3.10 row top, 2.29 track top, 0.18 space and the 0.15 half via pad: 2 * 0.48 = 0.96
    lassign [write_draw wbl_driver [write_block clamp_fit wbl_clamp w 0.96]] failed width height count
    set fit [list $failed $count]
    lassign [write_draw wbl_driver [write_block clamp_over wbl_clamp w 0.965]] failed width height count log
    list $fit $failed [regexp {wbl_driver: periphery.wbl_clamp w = 0.965 is over the 0.96 um that the NMOS row holds over the DINB track} $log]
} -cleanup {
    write_draw wbl_driver
} -result {{0 0} 1 1}

test write-fingers {a stack device of other than one finger stops the build} -setup write_drawn -body {
    lassign [write_draw wbl_driver [write_block fingers wbl_n fingers 2]] failed width height count log
    list $failed [regexp {wbl_driver: periphery.wbl_n has 2 fingers, and the cell draws 1} $log]
} -cleanup {
    write_draw wbl_driver
} -result {1 1}

test write-gate-column {a clamp longer than the pull-up it shares the ENB gate with stops the build} -setup write_drawn -body {
    lassign [write_draw wbl_driver [write_block long wbl_clamp l 0.15]] failed width height count log
    list $failed [regexp {wbl_driver: periphery.wbl_p l = 0.13 and periphery.wbl_clamp l = 0.15 differ} $log]
} -cleanup {
    write_draw wbl_driver
} -result {1 1}

file delete -force $scratch
cleanupTests
