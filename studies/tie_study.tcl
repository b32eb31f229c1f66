# Runs inside Magic: draws lcsram_bit with and without its own ties and prints
# the pitch of each, for the tie study in doc/cell_sizing.md.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require esktile
source [file join $root blocks lcsram_bit.tcl]

set block [esktile::block_load [file join $root blocks lcsram16x16.tcl]]
set parameters [esktile::lcsram_bit_check [esktile::lcsram_bit_params $block]]
set scratch [file join $root build tie_study]
file mkdir $scratch
cd $scratch

foreach ties {1 0} {
    set cell lcsram_bit_ties$ties
    load $cell -silent
    box 0 0 0 0
    lassign [esktile::lcsram_bit_draw [dict replace $parameters ties $ties]] x1 y1 x2 y2
    select top cell
    drc catchup
    set bbox [box values]
    puts [format "tie_study: ties=%d pitch %.3f x %.3f um = %.3f um2, drawn box %.3f x %.3f um = %.3f um2, magic drc %d" \
        $ties [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}] \
        [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}] \
        [expr {([lindex $bbox 2] - [lindex $bbox 0]) * ([lindex $bbox 3] - [lindex $bbox 1])}] \
        [drc list count total]]
}
quit -noprompt
