#!/usr/bin/env tclsh
# Standby ratio of the leak bench, from what its run printed

source [file join [file dirname [info script]] figures.tcl]

# power with RWL at VDD over the power at VCC, RBL floating, for one stored
# value; a value that the cell did not hold has no power to speak of
proc value_ratio {figures stored} {
    foreach tag {float vdd} {
        if {[figure $figures held_${stored}_$tag] != 1} {
            error "stored $stored is not held in the $tag case"
        }
        if {[figure $figures cell_pw_${stored}_$tag] <= 0} {
            error "cell_pw_${stored}_$tag is not a power drawn by the cell"
        }
    }
    expr {[figure $figures cell_pw_${stored}_vdd] / [figure $figures cell_pw_${stored}_float]}
}

proc ratio_lines {figures} {
    set ratios [dict create]
    foreach stored {0 1} {
        dict set ratios ratio_$stored [value_ratio $figures $stored]
    }
    set lines {}
    dict for {name value} $ratios {
        lappend lines [format "%s = %.4g" $name $value]
    }
    lappend lines [format "standby_ratio = %.4g" [least $ratios {ratio_0 ratio_1}]]
}

if {[info script] eq $argv0} {
    post leak_ratio.tcl $argv ratio_lines
}
