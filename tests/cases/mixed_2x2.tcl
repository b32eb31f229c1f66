# Places four cells 2x2, mirrored about X and Y as in an array, and prints Magic's rule count.
# Environment: MAG (folder holding the cells), CELLS (four names, bottom row first, left to right)

cd $::env(MAG)
units microns
set cells $::env(CELLS)
load [lindex $cells 0] -silent
lassign [property FIXED_BBOX] x1 y1 x2 y2
set width [expr {$x2 - $x1}]
set height [expr {$y2 - $y1}]
load mixed_2x2 -silent

# sideways and upsidedown flip about the drawn box, which is wider than the
# abutment box, so each mirrored instance is moved back onto its pitch
foreach {column row} {0 0 1 0 0 1 1 1} cell $cells {
    set x [expr {$column * $width}]
    set y [expr {$row * $height}]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    lassign [box values] left bottom right top
    if {$column} {
        sideways
        move e [format %.3f [expr {2 * $x + $width - ($left + $right)}]]um
    }
    if {$row} {
        upsidedown
        move n [format %.3f [expr {2 * $y + $height - ($bottom + $top)}]]um
    }
}
select top cell
drc catchup
set count [drc list count total]
foreach {why boxes} [drc listall why] {
    puts "mixed_2x2: $why ([llength $boxes])"
}
puts "mixed_2x2: [box values] drc $count"
quit -noprompt
