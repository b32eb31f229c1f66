#!/usr/bin/env tclsh
# Worst figures of the block write bench, from what its run printed

source [file join [file dirname [info script]] write_worst.tcl]

set wwl_figures {write0_standby_wwl_v write0_after_read_wwl_v write0_after_write_wwl_v}

proc block_lines {figures} {
    global write_figures wwl_figures
    set from_input [lmap name $write_figures {regsub {_ns$} $name _from_input_ns}]
    return [list \
        "write_ns = [greatest $figures $write_figures]" \
        "write_from_input_ns = [greatest $figures $from_input]" \
        "wwl_far_v = [least $figures $wwl_figures]"]
}

if {[info script] eq $argv0} {
    post write_block.tcl $argv block_lines
}
