# Places lcsram_bit 2x2, mirrored about X and Y as in an array, and prints Magic's rule count.
# Environment: MAG (folder holding lcsram_bit.mag)

cd $::env(MAG)
units microns
load lcsram_bit -silent
lassign [property FIXED_BBOX] x1 y1 x2 y2
set width [expr {$x2 - $x1}]
set height [expr {$y2 - $y1}]
load mirror_2x2 -silent

# sideways and upsidedown flip about the drawn box, which is wider than the
# abutment box, so each mirrored instance is moved back onto its pitch
foreach {column row} {0 0 1 0 0 1 1 1} {
    set x [expr {$column * $width}]
    set y [expr {$row * $height}]
    box ${x}um ${y}um ${x}um ${y}um
    getcell lcsram_bit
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
    puts "mirror_2x2: $why ([llength $boxes])"
}
puts "mirror_2x2: [box values] drc $count"
quit -noprompt
