package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
lappend auto_path $root
package require esktile

set scratch [file join [temporaryDirectory] periphery_column]
file delete -force $scratch

# Draws CELL of BLOCK into the scratch folder; returns exit status, width,
# height, Magic's rule count and the log
proc draw {cell {block {}}} {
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

proc drawn {} {
    global scratch
    foreach cell {lcsram_bit rbl_precharge sense_inverter} {
        if {![file exists [file join $scratch mag $cell.mag]]} {
            draw $cell
        }
    }
}

# Places rows of cells, bottom row first, each {cell mirrored_about_x}, in
# COLUMNS columns with every other one mirrored; returns Magic's rule count
# and the rules it names
proc stack {columns rows} {
    global root rcfile scratch
    set ::env(ROOT) $root
    set ::env(MAG) [file join $scratch mag]
    set ::env(COLUMNS) $columns
    set ::env(ROWS) $rows
    catch {exec magic -dnull -noconsole -rcfile $rcfile \
        [file join $root tests cases column_stack.tcl] </dev/null 2>@1} log
    foreach name {ROOT MAG COLUMNS ROWS} {
        array unset ::env $name
    }
    set count {}
    regexp -line {^column_stack: \S+ \S+ \S+ \S+ drc (\d+)$} $log -> count
    return [concat $count [regexp -all -inline -line {^column_stack: .*\(\d+\)$} $log]]
}

# Labels and Metal2 rectangles of a drawn cell in um. A unit of the .mag
# file is the abutment width over the drawn width.
proc mag_shapes {cell width} {
    global scratch
    set channel [open [file join $scratch mag $cell.mag]]
    set lines [split [read $channel] \n]
    close $channel
    set section {}
    set metal2 {}
    set labels {}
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
    }
    set scaled {apply {{unit box} {lmap value $box {format %.3f [expr {$value * $unit}]}}}}
    return [dict create \
        metal2 [lmap box $metal2 {{*}$scaled $unit $box}] \
        labels [dict map {name label} $labels {list [lindex $label 0] {*}[{*}$scaled $unit [lrange $label 1 end]]}]]
}

test column-precharge {the precharge is drawn at the leaf's width with no Magic rule error} -body {
    # height: 0.15 half n-tie, 0.33 tie to FET, 1.00 device, 0.31 n-well
    # overhang, 0.24 well to substrate tie, 0.15 half tie = 2.18
    lassign [draw lcsram_bit] failed leaf_width
    list $leaf_width [lrange [draw rbl_precharge] 0 3]
} -result {4.030 {0 4.030 2.180 0}}

test column-sense {the sense inverter is drawn at the leaf's width with no Magic rule error} -setup drawn -body {
    # height: 0.15 half substrate tie, 0.33 tie to FET, 0.30 pull-down,
    # 0.31 + 0.31 n-well edges, 1.00 finger, 0.33 FET to tie, 0.15 half n-tie = 2.88
    lrange [draw sense_inverter] 0 3
} -result {0 4.030 2.880 0}

test column-ports {the ports are in netlist order on their metal} -setup drawn -body {
    lmap cell {rbl_precharge sense_inverter} {
        set labels [dict get [mag_shapes $cell 4.03] labels]
        dict map {name label} $labels {lindex $label 0}
    }
} -result {{RBL metal2 PCHN metal3 VDD metal1 VSS metal1} {RBL metal2 DOUT metal2 VDD metal1 VSS metal1}}

test column-bit-lines {RBL runs on the leaf's RBL, and no Metal2 comes within a Metal2 space of WBL} -setup drawn -body {
    set leaf [dict get [mag_shapes lcsram_bit 4.03] labels]
    lassign [dict get $leaf RBL] layer rbl_left
    lassign [dict get $leaf WBL] layer wbl_left bottom wbl_right
    set result {}
    foreach cell {rbl_precharge sense_inverter} height {2.180 2.880} {
        set shapes [mag_shapes $cell 4.03]
        set near 0
        foreach box [dict get $shapes metal2] {
            lassign $box x1 y1 x2 y2
            if {$x2 > $wbl_left - 0.21 + 1e-6 && $x1 < $wbl_right + 0.21 - 1e-6} {
                incr near
            }
        }
        lassign [dict get $shapes labels RBL] layer x1 y1 x2 y2
        lappend result [expr {$x1 == $rbl_left}] [expr {$y2 == $height}] $near
    }
    # the precharge's RBL also runs to the bottom edge, and DOUT reaches the sense cell's
    lappend result [lindex [dict get [mag_shapes rbl_precharge 4.03] labels RBL] 2]
    lappend result [lindex [dict get [mag_shapes sense_inverter 4.03] labels DOUT] 2]
} -result {1 1 0 1 1 0 0.000 0.000}

test column-side-by-side {each cell plain, mirrored about Y and plain again has no Magic rule error} -setup drawn -body {
    list [stack 3 {{rbl_precharge 0}}] [stack 3 {{sense_inverter 0}}]
} -result {0 0}

test column-precharge-over-sense {the precharge above the sense inverter has no Magic rule error} -setup drawn -body {
    stack 3 {{sense_inverter 0} {rbl_precharge 0}}
} -result 0

test column-under-array {the precharge below two rows of the bit cell has no Magic rule error} -setup drawn -body {
    stack 3 {{rbl_precharge 0} {lcsram_bit 0} {lcsram_bit 1}}
} -result 0

test column-whole {a column of sense, precharge and a row pair of bit cells, four wide, has no Magic rule error} -setup drawn -body {
    stack 4 {{sense_inverter 0} {rbl_precharge 0} {lcsram_bit 0} {lcsram_bit 1}}
} -result 0

test column-stack-finds {the precharge upside down under the array shows up in Magic's rule check} -setup drawn -body {
    # its n-tie row then lands on the leaf's substrate tie row
    expr {[lindex [stack 2 {{rbl_precharge 1} {lcsram_bit 0}}] 0] > 0}
} -result 1

# The committed dict with one periphery device changed
proc study_block {name role key value} {
    global root scratch
    set block [esktile::block_load [file join $root blocks lcsram16x16.tcl]]
    dict set block periphery $role $key $value
    set path [file join $scratch $name.tcl]
    set channel [open $path w]
    puts $channel [list dict create {*}$block]
    close $channel
    return $path
}

test column-narrow {a precharge narrower than a contact stops the build before drawing} -setup drawn -body {
    lassign [draw rbl_precharge [study_block narrow precharge w 0.20]] failed width height count log
    list $failed [regexp {rbl_precharge: w = 0.20 is under the 0.3 um minimum \(a contact inside the device\)} $log]
} -result {1 1}

test column-fingers {a pull-up of other than two fingers stops the build before drawing} -setup drawn -body {
    lassign [draw sense_inverter [study_block fingers sense_p fingers 4]] failed width height count log
    list $failed [regexp {sense_inverter: periphery.sense_p has 4 fingers, and the cell draws 2} $log]
} -result {1 1}

file delete -force $scratch
cleanupTests
