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
        return [list \
            ".subckt $cell WBL WWL RBL RWL VCC VDD VSS" \
            [device MP1 N1 N2 RWL VDD $pull_up] \
            [device MN1 N1 N2 $mn1_source VSS [dict get $devices pull_down_n1]] \
            [device MP2 N2 N1 RWL VDD $pull_up] \
            [device MN2 N2 N1 VSS VSS [dict get $devices pull_down_n2]] \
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

    # An AOI21 and an inverter: X is low while RWL_IN is high, or while the
    # delayed write strobe WR and the row's WWL are both high; X to RWL
    # between VDD and VCC
    proc rwl_driver {block} {
        set sizes [dict get $block periphery]
        return [list \
            ".subckt rwl_driver RWL_IN WR WWL RWL VCC VDD VSS" \
            [device MPI X RWL_IN P VDD [dict get $sizes rwl_in_p]] \
            [device MPW P WR VDD VDD [dict get $sizes rwl_wr_p]] \
            [device MPL P WWL VDD VDD [dict get $sizes rwl_wr_p]] \
            [device MNI X RWL_IN VSS VSS [dict get $sizes rwl_in_n]] \
            [device MNW X WR S VSS [dict get $sizes rwl_wr_n]] \
            [device MNL S WWL VSS VSS [dict get $sizes rwl_wr_n]] \
            [device MPO RWL X VDD VDD [dict get $sizes rwl_out_p]] \
            [device MNO RWL X VCC VSS [dict get $sizes rwl_out_n]] \
            ".ends rwl_driver"]
    }

    # Two inverters from VDD: WWL_IN to X, then X to WWL
    proc wwl_driver {block} {
        set sizes [dict get $block periphery]
        return [list \
            ".subckt wwl_driver WWL_IN WWL VDD VSS" \
            [device MPI X WWL_IN VDD VDD [dict get $sizes wwl_in_p]] \
            [device MNI X WWL_IN VSS VSS [dict get $sizes wwl_in_n]] \
            [device MPO WWL X VDD VDD [dict get $sizes wwl_out_p]] \
            [device MNO WWL X VSS VSS [dict get $sizes wwl_out_n]] \
            ".ends wwl_driver"]
    }

    # The WWL driver without its output pull-up, for idle rows
    proc wwl_hold {block} {
        set lines [lsearch -all -inline -not -regexp [wwl_driver $block] {^[XM]MPO}]
        return [string map {wwl_driver wwl_hold} $lines]
    }

    # An even chain of inverters from WEN to WR; D1 to D(n-1) between them
    proc write_delay {block} {
        set sizes [dict get $block periphery]
        set stages [dict get $block write_delay stages]
        set lines [list ".subckt write_delay WEN WR VDD VSS"]
        for {set stage 1} {$stage <= $stages} {incr stage} {
            set in [expr {$stage == 1 ? "WEN" : "D[expr {$stage - 1}]"}]
            set out [expr {$stage == $stages ? "WR" : "D$stage"}]
            lappend lines [device MP$stage $out $in VDD VDD [dict get $sizes delay_p]]
            lappend lines [device MN$stage $out $in VSS VSS [dict get $sizes delay_n]]
        }
        lappend lines ".ends write_delay"
        return $lines
    }

    # WBL at DIN through a tri-state stack while WEN is high, and clamped to
    # VCC while it is low
    proc wbl_driver {block} {
        set sizes [dict get $block periphery]
        return [list \
            ".subckt wbl_driver DIN WEN WBL VCC VDD VSS" \
            [device MPD DINB DIN VDD VDD [dict get $sizes wbl_in_p]] \
            [device MND DINB DIN VSS VSS [dict get $sizes wbl_in_n]] \
            [device MPE ENB WEN VDD VDD [dict get $sizes wbl_in_p]] \
            [device MNE ENB WEN VSS VSS [dict get $sizes wbl_in_n]] \
            [device MPU P ENB VDD VDD [dict get $sizes wbl_p]] \
            [device MPW WBL DINB P VDD [dict get $sizes wbl_p]] \
            [device MNW WBL DINB N VSS [dict get $sizes wbl_n]] \
            [device MNU N WEN VSS VSS [dict get $sizes wbl_n]] \
            [device MNC WBL ENB VCC VSS [dict get $sizes wbl_clamp]] \
            ".ends wbl_driver"]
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

    # Every driver, precharge, sense and write cell, and bit cells only in the
    # cross of the last row and the last column; the rows without devices
    # have their WWL drivers without the pull-ups
    proc lcsram16x16_cross {block} {
        return [cross_slice lcsram16x16_cross wwl_hold $block]
    }

    # The same with every WWL driver whole
    proc lcsram16x16_cross_full {block} {
        return [cross_slice lcsram16x16_cross_full wwl_driver $block]
    }

    # The whole block: a bit cell in every site and every WWL driver whole
    proc lcsram16x16 {block} {
        return [cross_slice lcsram16x16 wwl_driver $block 1]
    }

    # The slice NAME, with IDLE_WWL for the WWL drivers of the rows without
    # devices; with EVERY_SITE a bit cell in every site, as in the block
    proc cross_slice {name idle_wwl block {every_site 0}} {
        variable prefix
        set rows [dict get $block rows]
        set columns [dict get $block columns]
        lassign [esktile::lcsram16x16_cross_sites $rows $columns] cross_row cross_column
        set lines {}

        # CDL is read on its own, so it carries the cells too.
        if {$prefix eq "M"} {
            foreach cell [lsort -unique [list lcsram_bit wwl_driver $idle_wwl rwl_driver write_delay rbl_precharge \
                    sense_inverter wbl_driver]] {
                lappend lines {*}[$cell $block]
            }
        }
        lappend lines ".subckt $name [join [esktile::lcsram16x16_cross_ports $rows $columns]]"
        for {set row 0} {$row < $rows} {incr row} {
            set cell [expr {$row == $cross_row ? "wwl_driver" : $idle_wwl}]
            lappend lines "Xwwl_driver_r$row WWL_IN$row WWL$row VDD VSS $cell"
        }
        for {set row 0} {$row < $rows} {incr row} {
            lappend lines "Xdriver_r$row RWL_IN$row WR WWL$row RWL$row VCC VDD VSS rwl_driver"
        }
        lappend lines "Xwrite_delay WEN WR VDD VSS write_delay"
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                if {$every_site || $row == $cross_row || $column == $cross_column} {
                    lappend lines "Xbit_r${row}_c${column} WBL$column WWL$row RBL$column RWL$row VCC VDD VSS lcsram_bit"
                }
            }
        }
        for {set column 0} {$column < $columns} {incr column} {
            lappend lines "Xprecharge_c$column RBL$column PCHN VDD VSS rbl_precharge"
            lappend lines "Xsense_c$column RBL$column DOUT$column VDD VSS sense_inverter"
            lappend lines "Xwbl_driver_c$column DIN$column WEN WBL$column VCC VDD VSS wbl_driver"
        }
        lappend lines ".ends $name"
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
