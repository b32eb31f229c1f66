# Places two rows of cells side by side, the upper row mirrored about X as in
# the array, and prints Magic's rule count.
# Environment: MAG (folder holding the cells), CELLS (one row, left to right),
# and optionally TRACK, a span {y1 y2} of the row painted on Metal3 across
# every row, as the tile paints WWL

cd $::env(MAG)
units microns
set cells $::env(CELLS)
set widths {}
foreach cell $cells {
    load $cell -silent
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    lappend widths [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
}
load rwl_driver_rows -silent

# upsidedown flips about the drawn box, which is taller than the abutment
# box, so each mirrored instance is moved back onto its pitch
foreach row {0 1} {
    set x 0
    foreach cell $cells width $widths {
        set y [expr {$row * $height}]
        box ${x}um ${y}um ${x}um ${y}um
        getcell $cell
        if {$row} {
            lassign [box values] left bottom right top
            upsidedown
            move n [format %.3f [expr {2 * $y + $height - ($bottom + $top)}]]um
        }
        set x [expr {$x + $width}]
    }
}

if {[info exists ::env(TRACK)]} {
    lassign $::env(TRACK) y1 y2
    select clear
    foreach {bottom top} [list $y1 $y2 [expr {2 * $height - $y2}] [expr {2 * $height - $y1}]] {
        box 0um ${bottom}um ${x}um ${top}um
        paint m3
    }
}

select top cell
drc catchup
set count [drc list count total]
foreach {why boxes} [drc listall why] {
    puts "rwl_driver_rows: $why ([llength $boxes])"
}
puts "rwl_driver_rows: [box values] drc $count"
quit -noprompt
