#!/usr/bin/env tclsh
# Standby power figures of the standby bench, from what its run printed

source [file join [file dirname [info script]] figures.tcl]

set row_supplies {rwl_driver_vdd_pw rwl_driver_vcc_pw wwl_driver_vdd_pw}
set column_supplies {wbl_driver_vdd_pw wbl_driver_vcc_pw rbl_precharge_vdd_pw sense_inverter_vdd_pw}
set column_patterns {cell_pw_column_a cell_pw_column_b cell_pw_column_c}

# Power that the named supplies deliver. What a supply sinks, such as the
# RWL driver's off PMOS current into VCC, is burnt in the regulator and
# already counted where it was drawn, so it is not taken off.
proc drawn {figures names} {
    set sum 0.0
    foreach name $names {
        set value [figure $figures $name]
        if {$value > 0} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

proc power_lines {figures} {
    global row_supplies column_supplies column_patterns
    set row [drawn $figures $row_supplies]
    set column [drawn $figures $column_supplies]
    set block [expr {(16 * $row + 16 * $column + [drawn $figures write_delay_vdd_pw]) / 1000.0}]
    set lines [list \
        [format "driver_pw_per_row = %.4g" $row] \
        [format "column_pw = %.4g" $column] \
        [format "periphery_nw = %.4g" $block]]

    # A column whose cells left their pattern gives no power figure, so a
    # row that needs it fails for want of it.
    set lost [figure $figures column_errors]
    if {$lost != 0} {
        puts stderr "standby_power: $lost cells of the column patterns lost their value, so cell_pw_column is not printed"
    } else {
        lappend lines "cell_pw_column = [greatest $figures $column_patterns]"
    }
    return $lines
}

if {[info script] eq $argv0} {
    post standby_power.tcl $argv power_lines
}
