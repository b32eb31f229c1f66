# Stacks rows of cells on their abutment boxes, every other column mirrored
# about Y as in the array, and prints Magic's rule count.
# Environment: ROOT (checkout), MAG (folder holding the cells), COLUMNS,
# ROWS (bottom row first, each {cell mirrored_about_x})

lappend auto_path $::env(ROOT)
package require esktile
cd $::env(MAG)
units microns

foreach row $::env(ROWS) {
    load [lindex $row 0] -silent
}
load column_stack -silent

set y 0.0
set index 0
foreach row $::env(ROWS) {
    lassign $row cell flip_y
    lassign [cellname property $cell FIXED_BBOX] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    for {set column 0} {$column < $::env(COLUMNS)} {incr column} {
        esktile::tiler_place $cell ${cell}_r${index}_c$column [expr {$column * $width}] $y \
            $width $height [expr {$column % 2}] $flip_y
    }
    set y [expr {$y + $height}]
    incr index
}

select top cell
drc catchup
set count [drc list count total]
foreach {why boxes} [drc listall why] {
    puts "column_stack: $why ([llength $boxes])"
}
puts "column_stack: [box values] drc $count"
quit -noprompt
