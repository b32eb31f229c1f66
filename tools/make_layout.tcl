# Runs inside Magic: draws one cell of a block and writes its .mag and GDS.
# Environment: BLOCK (block dict file), CELL, OUT (build folder).

proc fail {message} {
    puts stderr "make_layout: $message"
    flush stderr
    exit 1
}

foreach name {BLOCK CELL OUT} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
if {[catch {package require esktile} message]} {
    fail $message
}

set cell $::env(CELL)
set mag_dir [file normalize [file join $::env(OUT) mag]]
set gds_dir [file normalize [file join $::env(OUT) gds]]
set mag_file [file join $mag_dir $cell.mag]
set gds_file [file join $gds_dir $cell.gds]
file delete -force $mag_file $gds_file

# check everything before anything is drawn
if {[catch {esktile::block_load $::env(BLOCK)} block]} {
    fail $block
}
# A block's top cell has the block's name, whose file in blocks/ is the
# block's dict, so its generator is blocks/NAME_top.tcl.
set generator [file join $root blocks $cell.tcl]
if {[file normalize $generator] eq [file normalize $::env(BLOCK)]} {
    set generator [file join $root blocks ${cell}_top.tcl]
}
if {![file readable $generator]} {
    fail "no generator $generator for cell $cell"
}
source $generator

# A generator may read cells drawn before it, so it starts in the mag folder.
file mkdir $mag_dir $gds_dir
cd $mag_dir
if {[catch {
    set parameters [esktile::${cell}_params $block]
    esktile::${cell}_check $parameters
} message]} {
    fail $message
}

load $cell -silent
box 0 0 0 0
if {[catch {esktile::${cell}_draw $parameters} extents]} {
    file delete -force $mag_file $gds_file
    fail "drawing $cell: $extents"
}

# Magic's own rule check, as an early warning before the kit's deck
select top cell
drc catchup
set count [drc list count total]
if {$count > 0} {
    foreach {why boxes} [drc listall why] {
        puts stderr "magic drc: $why ([llength $boxes])"
    }
}

save $cell
gds write $gds_file
puts "make_layout: $cell [lmap value $extents {format %.3f $value}] um, magic drc $count"
quit -noprompt
