#!/usr/bin/env tclsh
# Worst figures of the block write bench, from what its run printed

source [file join [file dirname [info script]] write_worst.tcl]

set wwl_figures {write0_standby_wwl_v write0_after_read_wwl_v write0_after_write_wwl_v}
# the far cell written 1 while the other 15 bits of its row are written 0
set mixed_figures {write1_mixed_standby_ns write1_mixed_after_read_ns write1_mixed_after_write_ns}

# write_ns, the row's figure, is the slowest of all nine writes; the uniform
# and the mixed words are also printed apart
proc block_lines {figures} {
    global write_figures wwl_figures mixed_figures
    set all [concat $write_figures $mixed_figures]
    set from_input [lmap name $all {regsub {_ns$} $name _from_input_ns}]
    return [list \
        "write_ns = [greatest $figures $all]" \
        "write_uniform_ns = [greatest $figures $write_figures]" \
        "write_mixed_ns = [greatest $figures $mixed_figures]" \
        "write_from_input_ns = [greatest $figures $from_input]" \
        "wwl_far_v = [least $figures $wwl_figures]"]
}

if {[info script] eq $argv0} {
    post write_block.tcl $argv block_lines
}
