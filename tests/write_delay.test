package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
lappend auto_path $root
package require esktile
source [file join $root blocks write_delay.tcl]

set scratch [file join [temporaryDirectory] write_delay]
file delete -force $scratch
file mkdir $scratch

# Draws write_delay from BLOCK into the folder NAME of the scratch folder;
# returns exit status, width, height, Magic's rule count and the log
proc delay_draw {name {block {}}} {
    global root rcfile scratch
    if {$block eq ""} {
        set block [file join $root blocks lcsram16x16.tcl]
    }
    set ::env(BLOCK) $block
    set ::env(CELL) write_delay
    set ::env(OUT) [file join $scratch $name]
    set failed [catch {exec magic -dnull -noconsole -rcfile $rcfile \
        [file join $root tools make_layout.tcl] </dev/null 2>@1} log]
    array unset ::env BLOCK
    array unset ::env CELL
    array unset ::env OUT
    set width {}
    set height {}
    set count {}
    regexp {make_layout: write_delay \S+ \S+ (\S+) (\S+) um, magic drc (\d+)} $log -> width height count
    return [list $failed $width $height $count $log]
}

proc delay_drawn {} {
    global scratch
    if {![file exists [file join $scratch dict mag write_delay.mag]]} {
        delay_draw dict
    }
}

# The committed dict with some keys changed, each a key path and a value
proc delay_block {name changes} {
    global root scratch
    set block [esktile::block_load [file join $root blocks lcsram16x16.tcl]]
    foreach {path value} $changes {
        dict set block {*}$path $value
    }
    set path [file join $scratch $name.tcl]
    set channel [open $path w]
    puts $channel [list dict create {*}$block]
    close $channel
    return $path
}

# Runs a script of tests/cases in Magic on the cells drawn in folder NAME
proc delay_magic {case name variables} {
    global root rcfile scratch
    set variables [concat [list ROOT $root MAG [file join $scratch $name mag]] $variables]
    foreach {key value} $variables {
        set ::env($key) $value
    }
    catch {exec magic -dnull -noconsole -rcfile $rcfile [file join $root tests cases $case.tcl] </dev/null 2>@1} log
    foreach {key value} $variables {
        array unset ::env $key
    }
    return $log
}

# The cell plain, mirrored about Y and plain again; returns Magic's rule
# count and the rules it names
proc delay_beside {name} {
    set log [delay_magic column_stack $name [list COLUMNS 3 ROWS {{write_delay 0}}]]
    set count {}
    regexp -line {^column_stack: \S+ \S+ \S+ \S+ drc (\d+)$} $log -> count
    return [concat $count [regexp -all -inline -line {^column_stack: .*\(\d+\)$} $log]]
}

# Ports of a drawn cell in port order, each {name layer x1 y1 x2 y2} in um.
# A unit of the .mag file is the abutment width over the drawn width.
proc delay_ports {name width} {
    global scratch
    set channel [open [file join $scratch $name mag write_delay.mag]]
    set text [read $channel]
    close $channel
    regexp -line {^string FIXED_BBOX (\S+) \S+ (\S+) \S+$} $text -> x1 x2
    set unit [expr {$width / ($x2 - $x1)}]
    set ports {}
    foreach {all layer box label number} [regexp -all -inline -line \
            {^rlabel (\S+) (\S+ \S+ \S+ \S+) \S+ (\S+)\nport (\d+) } $text] {
        lappend ports [list $number $label $layer {*}[lmap value $box {format %.3f [expr {$value * $unit}]}]]
    }
    return [lmap port [lsort -integer -index 0 $ports] {lrange $port 1 end}]
}

proc delay_complaint {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

# at the dict's sizes

test delay-drawn {the chain is drawn at the dict's sizes with no Magic rule error} -body {
    # a stage is 0.105 + 0.07 + 0.16 + 0.11 + 0.13 + 0.11 + 0.16 + 0.07 + 0.105 = 1.02
    # wide, so the dict's two are 2.04
    lassign [delay_draw dict] failed width height count
    list $failed $width $height $count \
        [lsort [glob -nocomplain -directory [file join $scratch dict] -tails */write_delay.*]]
} -result {0 2.040 3.780 0 {gds/write_delay.gds mag/write_delay.mag}}

test delay-devices {Magic extracts two devices a stage} -setup delay_drawn -body {
    set log [delay_magic extract_devices dict [list CELLS write_delay]]
    regexp -all -inline -line {^extract_devices: .*$} $log
} -result {{extract_devices: write_delay 4}}

test delay-ports {the ports are in netlist order on their metal, at the edges the tile needs} -setup delay_drawn -body {
    # WEN across the cell on Metal3 at the gate contacts' via, WR from the
    # last drain to the top edge, the rails on the edges
    join [delay_ports dict 2.04] \n
} -result {WEN metal3 0.000 1.790 2.040 1.990
WR metal2 1.685 1.740 1.885 3.780
VDD metal1 0.000 3.660 2.040 3.900
VSS metal1 0.000 -0.120 2.040 0.120}

test delay-beside {the chain beside its mirror image about Y, on both sides, has no Magic rule error} -setup delay_drawn -body {
    delay_beside dict
} -result 0

# other sizes of the study

test delay-stages {two and twelve stages are drawn with no Magic rule error} -body {
    set results {}
    foreach stages {2 12} {
        lappend results [lrange [delay_draw stages$stages \
            [delay_block stages$stages [list {write_delay stages} $stages]]] 0 3]
    }
    set results
} -result {{0 2.040 3.780 0} {0 12.240 3.780 0}}

test delay-largest {devices of 1.00/0.50 are drawn, and beside their mirror, with no Magic rule error} -body {
    # a stage grows by 0.37 of gate length to 1.39
    set changes {}
    foreach role {delay_p delay_n} {
        lappend changes [list periphery $role w] 1.00 [list periphery $role l] 0.50
    }
    set drawn [lrange [delay_draw largest [delay_block largest $changes]] 0 3]
    list $drawn [delay_beside largest] [lindex [delay_ports largest 2.78] 1]
} -result {{0 2.780 3.780 0} 0 {WR metal2 2.425 1.740 2.625 3.780}}

test delay-mixed {unequal lengths and narrow strips with contact pads are drawn with no Magic rule error} -body {
    # the 0.50 pull-down sets the gate column, and a 0.15 strip needs 0.14 gate gaps
    set block [delay_block mixed {{periphery delay_p w} 1.00 {periphery delay_p l} 0.13
        {periphery delay_n w} 0.15 {periphery delay_n l} 0.50 {write_delay stages} 4}]
    list [lrange [delay_draw mixed $block] 0 3] [delay_beside mixed]
} -result {{0 5.800 3.780 0} 0}

# sizes the cell cannot draw

test delay-rows {a device one grid step wider than its row stops the build, naming it} -body {
    # each row holds 1.89 - 0.31 - 0.48 = 1.10 um, between its tie row and the well edge
    set results [list [lrange [delay_draw widest [delay_block widest \
        {{periphery delay_p w} 1.10 {periphery delay_n w} 1.10 {write_delay stages} 2}]] 0 3]]
    foreach role {delay_n delay_p} {
        lassign [delay_draw wide_$role [delay_block wide_$role [list [list periphery $role w] 1.105]]] \
            failed width height count log
        lappend results $failed [regexp -inline -line {write_delay: .*$} $log]
    }
    join $results \n
} -result {0 2.040 3.780 0
1
{write_delay: delay_n.w = 1.105 is over the 1.10 um that the NMOS row of the 3.78 um cell holds}
1
{write_delay: delay_p.w = 1.105 is over the 1.10 um that the PMOS row of the 3.78 um cell holds}}

test delay-fingers {a delay device of two fingers stops the build} -body {
    lassign [delay_draw fingers [delay_block fingers {{periphery delay_n fingers} 2}]] failed width height count log
    list $failed [regexp -inline -line {write_delay: .*$} $log]
} -result {1 {{write_delay: periphery.delay_n has 2 fingers, and the cell draws one}}}

test delay-odd {an odd stage count, or a length under 0.13, is refused by the block check} -body {
    set block [esktile::block_load [file join $root blocks lcsram16x16.tcl]]
    set results {}
    foreach {path value} {{write_delay stages} 7 {write_delay stages} 0 {periphery delay_n l} 0.125 {periphery delay_p l} 0.125} {
        set changed $block
        dict set changed {*}$path $value
        lappend results [delay_complaint {esktile::block_check $changed}]
    }
    join $results \n
} -result {block: write_delay.stages = 7 is not an even whole number of at least 2
block: write_delay.stages = 0 is not an even whole number of at least 2
block: periphery.delay_n.l = 0.125 is under the 0.13 um minimum
block: periphery.delay_p.l = 0.125 is under the 0.13 um minimum}

# Outside Magic the kit's ruleset is missing, but these two come before the
# cell's check reads any rule of the kit.
test delay-own-check {the cell's own check refuses an odd count and a short gate} -body {
    set parameters [esktile::write_delay_defaults]
    list [delay_complaint {esktile::write_delay_check [dict replace $parameters stages 7]}] \
        [delay_complaint {esktile::write_delay_check [dict replace $parameters ln 0.125]}]
} -result {{write_delay: write_delay.stages = 7 is not an even whole number of at least 2} {write_delay: delay_n.l = 0.125 is under the 0.13 um minimum (Gat.a)}}

test delay-build-odd {an odd stage count stops the build with the block check's message} -body {
    lassign [delay_draw odd [delay_block odd {{write_delay stages} 9}]] failed width height count log
    list $failed [regexp {write_delay.stages = 9 is not an even whole number of at least 2} $log]
} -result {1 1}

file delete -force $scratch
cleanupTests
