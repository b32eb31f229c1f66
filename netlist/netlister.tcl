#!/usr/bin/env tclsh
# Types out the schematic netlist of a cell from its block dict.
# usage: netlister.tcl ?-cdl? BLOCK CELL OUTPUT

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require esktile
source [file join $root blocks lcsram_array16x16.tcl]
source [file join $root blocks lcsram16x16_cross.tcl]

namespace eval netlister {
    # ngspice calls the kit's devices as subcircuits (X), while the kit's KLayout
    # LVS reads CDL, where they are MOS devices (M).
    variable prefix X

    # A device of several fingers is typed as that many instances of one
    # finger each, NAME_f0 and on, which the layout draws as parallel gates.
    proc device {name drain gate source bulk size} {
        variable prefix
        set fingers [expr {[dict exists $size fingers] ? [dict get $size fingers] : 1}]
        set w [format %.3f [expr {[dict get $size w] / $fingers}]]
        set l [format %.3f [dict get $size l]]
        set lines {}
        for {set finger 0} {$finger < $fingers} {incr finger} {
            set instance [expr {$fingers > 1 ? "${name}_f$finger" : $name}]
            lappend lines "$prefix$instance $drain $gate $source $bulk [dict get $size model] w=${w}u l=${l}u ng=1"
        }
        return [join $lines \n]
    }

    proc bit_cell {cell block mn1_source} {
        set devices [dict get $block devices]
        set pull_up [dict get $devices pull_up]
        set pull_down [dict get $devices pull_down]
        return [list \
            ".subckt $cell WBL WWL RBL RWL VCC VDD VSS" \
            [device MP1 N1 N2 RWL VDD $pull_up] \
            [device MN1 N1 N2 $mn1_source VSS $pull_down] \
            [device MP2 N2 N1 RWL VDD $pull_up] \
            [device MN2 N2 N1 VSS VSS $pull_down] \
            [device MW WBL WWL N1 VSS [dict get $devices write]] \
            [device MR RBL N1 VCC VSS [dict get $devices read]] \
            ".ends $cell"]
    }

    proc lcsram_bit {block} {
        return [bit_cell lcsram_bit $block [dict get $block mn1_source]]
    }

    proc lcsram_bit_alt {block} {
        return [bit_cell lcsram_bit_alt $block [esktile::mn1_source_other $block]]
    }

    # Two inverters: RWL_IN to X from VDD, then X to RWL between VDD and VCC
    proc rwl_driver {block} {
        set sizes [dict get $block periphery]
        return [list \
            ".subckt rwl_driver RWL_IN RWL VCC VDD VSS" \
            [device MPI X RWL_IN VDD VDD [dict get $sizes rwl_in_p]] \
            [device MNI X RWL_IN VSS VSS [dict get $sizes rwl_in_n]] \
            [device MPO RWL X VDD VDD [dict get $sizes rwl_out_p]] \
            [device MNO RWL X VCC VSS [dict get $sizes rwl_out_n]] \
            ".ends rwl_driver"]
    }

    proc rbl_precharge {block} {
        set sizes [dict get $block periphery]
        return [list \
            ".subckt rbl_precharge RBL PCHN VDD VSS" \
            [device MPC RBL PCHN VDD VDD [dict get $sizes precharge]] \
            ".ends rbl_precharge"]
    }

    proc sense_inverter {block} {
        set sizes [dict get $block periphery]
        return [list \
            ".subckt sense_inverter RBL DOUT VDD VSS" \
            [device MPS DOUT RBL VDD VDD [dict get $sizes sense_p]] \
            [device MNS DOUT RBL VSS VSS [dict get $sizes sense_n]] \
            ".ends sense_inverter"]
    }

    # Every driver, precharge and sense cell, and bit cells only in the cross
    # of the last row and the last column
    proc lcsram16x16_cross {block} {
        variable prefix
        set rows [dict get $block rows]
        set columns [dict get $block columns]
        lassign [esktile::lcsram16x16_cross_sites $rows $columns] cross_row cross_column
        set lines {}

        # CDL is read on its own, so it carries the cells too.
        if {$prefix eq "M"} {
            foreach cell {lcsram_bit rwl_driver rbl_precharge sense_inverter} {
                lappend lines {*}[$cell $block]
            }
        }
        lappend lines ".subckt lcsram16x16_cross [join [esktile::lcsram16x16_cross_ports $rows $columns]]"
        for {set row 0} {$row < $rows} {incr row} {
            lappend lines "Xdriver_r$row RWL_IN$row RWL$row VCC VDD VSS rwl_driver"
        }
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                if {$row == $cross_row || $column == $cross_column} {
                    lappend lines "Xbit_r${row}_c${column} WBL$column WWL$row RBL$column RWL$row VCC VDD VSS lcsram_bit"
                }
            }
        }
        for {set column 0} {$column < $columns} {incr column} {
            lappend lines "Xprecharge_c$column RBL$column PCHN VDD VSS rbl_precharge"
            lappend lines "Xsense_c$column RBL$column DOUT$column VDD VSS sense_inverter"
        }
        lappend lines ".ends lcsram16x16_cross"
        return $lines
    }

    proc lcsram_array16x16 {block} {
        variable prefix
        set rows [dict get $block rows]
        set columns [dict get $block columns]
        set ports [esktile::lcsram_array16x16_ports $rows $columns]
        set lines {}

        # CDL is read on its own, so it carries the leaf too.
        if {$prefix eq "M"} {
            lappend lines {*}[lcsram_bit $block]
        }
        lappend lines ".subckt lcsram_array16x16 [join $ports]"
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                lappend lines "Xbit_r${row}_c${column} WBL$column WWL$row RBL$column RWL$row VCC VDD VSS lcsram_bit"
            }
        }
        lappend lines ".ends lcsram_array16x16"
        return $lines
    }
}

proc main {arguments} {
    if {[lindex $arguments 0] eq "-cdl"} {
        set netlister::prefix M
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] != 3} {
        puts stderr "usage: netlister.tcl ?-cdl? BLOCK CELL OUTPUT"
        exit 2
    }
    lassign $arguments block_file cell output
    if {[catch {esktile::block_load $block_file} block]} {
        puts stderr "netlister: $block"
        exit 1
    }
    if {[info commands netlister::$cell] eq ""} {
        puts stderr "netlister: no netlist for cell $cell"
        exit 1
    }
    global root
    set source [file normalize $block_file]
    if {[string first $root/ $source] == 0} {
        set source [string range $source [string length $root/] end]
    }
    set lines [list \
        "* $cell" \
        "* Generated by netlist/netlister.tcl from $source. Do not edit: run make update-netlist." \
        {*}[netlister::$cell $block]]
    file mkdir [file dirname $output]
    set channel [open $output.tmp w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $output.tmp $output
}

main $argv
