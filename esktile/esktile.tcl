# esktile: layout primitives for IHP SG13G2, drawn inside Magic

namespace eval esktile {
    variable home [file dirname [file normalize [info script]]]
}

source [file join $esktile::home rules.tcl]
source [file join $esktile::home block.tcl]
source [file join $esktile::home paint.tcl]
source [file join $esktile::home matched_pair.tcl]
source [file join $esktile::home access_stack.tcl]
source [file join $esktile::home folded_device.tcl]
source [file join $esktile::home tap_strip.tcl]
source [file join $esktile::home guard_ring.tcl]
source [file join $esktile::home tiler.tcl]

package provide esktile 0.1
