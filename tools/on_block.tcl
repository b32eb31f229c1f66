#!/usr/bin/env tclsh
# Reruns a slice bench's run on the extracted whole block.
# usage: on_block.tcl RUN_FOLDER BLOCK_NETLIST

# The run's deck with the block in place of the slice, and the cells that
# the slice lacks storing 0
proc block_deck {deck netlist} {
    set includes [regexp -all -line {^\.include cells\.spice$} $deck]
    if {$includes != 1} {
        error "the run's deck has $includes lines .include cells.spice, not one"
    }
    set instances [regexp -all -line {^Xdut .*$} $deck]
    if {$instances != 1} {
        error "the run's deck has $instances Xdut lines, not one"
    }
    if {![regsub -line {^(Xdut .*) lcsram16x16_cross(_full)?$} $deck {\1 lcsram16x16} deck]} {
        error "the Xdut line does not end in the instance of a cross slice"
    }
    regsub -line {^\.include cells\.spice$} $deck ".include $netlist" deck

    set set_cells {}
    foreach {all row column} [regexp -all -inline {v\(xdut\.xbit_r(\d+)_c(\d+)_n1\)} $deck] {
        dict set set_cells $row,$column 1
    }
    if {[dict size $set_cells] == 0} {
        error "the run's deck sets no cell of the extracted slice"
    }
    set lines {}
    for {set row 0} {$row < 16} {incr row} {
        for {set column 0} {$column < 16} {incr column} {
            if {![dict exists $set_cells $row,$column]} {
                lappend lines ".ic v(xdut.xbit_r${row}_c${column}_n1)=0 v(xdut.xbit_r${row}_c${column}_n2)={vcc}"
            }
        }
    }
    if {![regsub -line {^\.control$} $deck "[join $lines \n]\n\n.control" deck]} {
        error "the run's deck has no control section"
    }
    return $deck
}

if {[llength $argv] != 2} {
    puts stderr "usage: on_block.tcl RUN_FOLDER BLOCK_NETLIST"
    exit 2
}
lassign $argv folder netlist
set netlist [file normalize $netlist]
if {![file readable $netlist]} {
    puts stderr "on_block: no block netlist $netlist"
    exit 1
}
if {[catch {
    set channel [open [file join $folder run.sp]]
    set deck [read $channel]
    close $channel
    set deck [block_deck $deck $netlist]
} message]} {
    puts stderr "on_block: $message"
    exit 1
}
set channel [open [file join $folder block.sp] w]
puts $channel $deck
close $channel
cd $folder
set failed [catch {exec ngspice -b block.sp 2>@1} log]
puts $log
exit [expr {$failed ? 1 : 0}]
