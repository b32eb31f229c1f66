#!/usr/bin/env tclsh
# Worst figures of the write_cell bench, from what its run printed

set write_figures {
    write1_standby_ns write1_after_read_ns write1_after_write_ns
    write0_standby_ns write0_after_read_ns write0_after_write_ns
}
set high_figures {
    write0_standby_n1_high_v write0_after_read_n1_high_v write0_after_write_n1_high_v
}

source [file join [file dirname [info script]] figures.tcl]

proc worst_lines {figures} {
    global write_figures high_figures
    set slowest [greatest $figures $write_figures]
    set margin [expr {1000 * ([figure $figures trip_n1_v] - [greatest $figures $high_figures])}]
    return [list "write_ns = $slowest" [format "write0_margin_mv = %.4g" $margin]]
}

if {[info script] eq $argv0} {
    post write_worst.tcl $argv worst_lines
}
