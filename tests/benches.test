package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# The deck lines LINES with their own includes from benches/ written in,
# because the decks run in the scratch folder. The slice's standby nodesets
# are left out: the stand-in slices lack its lines or drive them from
# sources, which ngspice refuses a nodeset on.
proc from_benches {lines} {
    global root
    set kept {}
    foreach line $lines {
        if {[regexp {^\.include (\S+)$} $line -> name] && [file pathtype $name] eq "relative"} {
            if {$name eq "slice_standby.sp"} continue
            set channel [open [file join $root benches $name]]
            lappend kept {*}[from_benches [split [read $channel] \n]]
            close $channel
            continue
        }
        lappend kept $line
    }
    return $kept
}

# Runs BENCH with the stand-in cell CASE and returns its "name = value" figures.
# PARAMETERS are written as .param lines ahead of the cell, temp as .temp.
proc figures {bench case {vdd 1.08} {parameters {}}} {
    global root
    set deck [file join [temporaryDirectory] $bench-$case.sp]
    set channel [open [file join $root benches $bench.sp]]
    set lines [split [read $channel] \n]
    close $channel
    set out [open $deck w]
    puts $out [lindex $lines 0]
    puts $out ".param vdd=$vdd vcc=0.3"
    foreach {name value} $parameters {
        if {$name eq "temp"} {
            puts $out ".temp $value"
        } else {
            puts $out ".param $name=$value"
        }
    }
    if {$case ne ""} {
        set cell [open [file join $root tests cases $case.sp]]
        puts $out [read $cell]
        close $cell
    }
    puts $out [join [from_benches [lrange $lines 1 end]] \n]
    close $out
    set here [pwd]
    cd [temporaryDirectory]
    catch {exec ngspice -b $deck 2>@1} log
    cd $here
    file delete -force [file join [temporaryDirectory] read_vtc.txt] [file join [temporaryDirectory] hold_vtc.txt]
    file delete $deck
    # figures picked after the run, as signoff's post does
    set posts {write_cell write_worst.tcl leak leak_ratio.tcl write write_block.tcl standby_power standby_power.tcl}
    if {[dict exists $posts $bench] && $case ne ""} {
        set saved [file join [temporaryDirectory] $bench-$case.log]
        set channel [open $saved w]
        puts $channel $log
        close $channel
        catch {exec tclsh [file join $root benches [dict get $posts $bench]] $saved 2>@1} picked
        append log \n$picked
        file delete $saved
    }
    set result {}
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        lappend result $name [format %.4g $value]
    }
    return $result
}

# The write of a value over the opposite one starts with WWL at 6.125 ns (half
# swing); RWL is high from 6.7 to 8.7 ns and the value is checked at 10.7 ns,
# so a write that fails reports the window end, 4.575 ns. Each stand-in
# holds one waveform, so the writes of the other value see a wrong start.
proc writes {case} {
    set result [figures write_cell $case]
    set picked {}
    foreach start {standby after_read after_write} {
        foreach value {1 0} {
            lappend picked write${value}_${start}_ns [dict get $result write${value}_${start}_ns]
        }
    }
    lappend picked write_ns [dict get $result write_ns]
}

test write-cell-margin {the margin is the trip point less the highest N1 of the writes of 0} -body {
    # N2 held at 0.3 V crosses the forced N1 at 0.3 V, and N1 stays at 0
    set result [figures write_cell fake_stuck]
    list [dict get $result trip_n1_v] [dict get $result write0_standby_n1_high_v] [dict get $result write0_margin_mv]
} -result {0.3 0 300}

test write-cell-one {a written 1 is timed from WWL to N2 under 10 % of VDD} -body {
    # N2 crosses 0.108 V at 6.2 + 0.64 * 0.4 = 6.456 ns
    writes fake_write1
} -result {write1_standby_ns 0.331 write0_standby_ns 4.575 write1_after_read_ns 0.331 write0_after_read_ns 4.575 write1_after_write_ns 0.331 write0_after_write_ns 4.575 write_ns 4.575}

test write-cell-one-shallow {N2 stopping at 0.11 V, just over 10 % of VDD, is no write} -body {
    writes fake_write1_shallow
} -result {write1_standby_ns 4.575 write0_standby_ns 4.575 write1_after_read_ns 4.575 write0_after_read_ns 4.575 write1_after_write_ns 4.575 write0_after_write_ns 4.575 write_ns 4.575}

test write-cell-one-dip {a dip of N2 that is restored is no write} -body {
    writes fake_write1_dip
} -result {write1_standby_ns 4.575 write0_standby_ns 4.575 write1_after_read_ns 4.575 write0_after_read_ns 4.575 write1_after_write_ns 4.575 write0_after_write_ns 4.575 write_ns 4.575}

test write-cell-zero {a written 0 is timed from WWL to N2 over 90 % of VDD} -body {
    # N2 crosses 0.972 V at 6.7 + 0.9 * 0.4 = 7.06 ns
    writes fake_write0
} -result {write1_standby_ns 4.575 write0_standby_ns 0.935 write1_after_read_ns 4.575 write0_after_read_ns 0.935 write1_after_write_ns 4.575 write0_after_write_ns 0.935 write_ns 4.575}

test write-cell-zero-late {N2 over 90 % of VDD only after RWL falls is no write} -body {
    writes fake_write0_late
} -result {write1_standby_ns 4.575 write0_standby_ns 4.575 write1_after_read_ns 4.575 write0_after_read_ns 4.575 write1_after_write_ns 4.575 write0_after_write_ns 4.575 write_ns 4.575}

test write-cell-zero-restored {a written 0 that is lost before the check is no write} -body {
    writes fake_write0_restored
} -result {write1_standby_ns 4.575 write0_standby_ns 4.575 write1_after_read_ns 4.575 write0_after_read_ns 4.575 write1_after_write_ns 4.575 write0_after_write_ns 4.575 write_ns 4.575}

test write-cell-stuck {a cell that never flips reports the window end} -body {
    writes fake_stuck
} -result {write1_standby_ns 4.575 write0_standby_ns 4.575 write1_after_read_ns 4.575 write0_after_read_ns 4.575 write1_after_write_ns 4.575 write0_after_write_ns 4.575 write_ns 4.575}

test write-cell-start-state {the bench prints N1 and N2 at the write start} -body {
    set result [figures write_cell fake_write1]
    list [dict get $result write1_standby_n1_v] [dict get $result write1_standby_n2_v] \
        [dict get $result write0_after_write_n1_v] [dict get $result write0_after_write_n2_v]
} -result {0 0.3 0 0.3}

test write-cell-start-off {N2 35 mV over VCC at the standby start prints 35 mV} -body {
    dict get [figures write_cell fake_start_off] standby_n2_mv
} -result 35

test write-cell-start-edge {N2 29 mV over VCC at the standby start prints 29 mV} -body {
    dict get [figures write_cell fake_start_edge] standby_n2_mv
} -result 29

test write-cell-no-cell {a deck with no cell prints no figure} -body {
    figures write_cell ""
} -result {}

test wbl-hold-lost {a stored 1 read back as 0 counts as lost, and lasted no time} -body {
    figures wbl_hold fake_bit_lost 1.32
} -result {lost 1 survive_us 0 n1_dc_v 0 kept_dc 0}

test wbl-hold-kept {a stored 1 read back as 1 is kept, for the whole 50 us window} -body {
    figures wbl_hold fake_bit_kept 1.32
} -result {lost 0 survive_us 50 n1_dc_v 1.32 kept_dc 1}

test wbl-hold-decay {a stored 1 that flips at 20.01 us with WBL low from 10 ns lasted 20 us} -body {
    dict get [figures wbl_hold fake_bit_decay 1.32] survive_us
} -result 20

test wbl-hold-no-cell {a deck with no cell prints no figure} -body {
    figures wbl_hold ""
} -result {}

# The stand-in's lobes, as in tests/snm_square.test, are
# (0.2 (1 - B_HIGH) + A_LOW) / 1.2 and (0.2 (1 - A_HIGH) + B_LOW) / 1.2 of the
# supply: 1.08 V in a read, 0.3 V in a hold.
proc margins {a_low a_high b_low b_high} {
    figures snm fake_bit_ratio 1.08 [list a_low $a_low a_high $a_high b_low $b_low b_high $b_high]
}

test snm-symmetric {equal inverters stepping at 0.4..0.6 of the supply give 0.4 of it} -body {
    margins 0.4 0.6 0.4 0.6
} -result {read_snm_mv 432 hold_snm_vcc_mv 120}

test snm-smaller-one {a smaller lobe of a stored 1 is the margin} -body {
    margins 0.4 0.6 0.3 0.5
} -result {read_snm_mv 342 hold_snm_vcc_mv 95}

test snm-smaller-zero {a smaller lobe of a stored 0 is the margin} -body {
    margins 0.3 0.5 0.4 0.6
} -result {read_snm_mv 342 hold_snm_vcc_mv 95}

test snm-one-state {inverters with a gain of 0.5 hold no value, so the margin is 0} -body {
    margins -0.5 1.5 -0.5 1.5
} -result {read_snm_mv 0 hold_snm_vcc_mv 0}

test snm-no-cell {a deck with no cell prints no figure} -body {
    figures snm ""
} -result {}

# A stored 0 holds while N1 = fB(supply) stays under A's trip less 5 mV, and
# a stored 1 likewise with the inverters swapped.
proc retention {a_trip b_trip} {
    set result [figures drv fake_bit_threshold 1.32 [list a_trip $a_trip b_trip $b_trip]]
    dict remove $result lobe0_270_mv lobe1_270_mv
}

test drv-zero-first {B at 0.25 V holds a stored 0 at 0.255 V (N1 = 0) and not at 0.25 V (N1 = 0.125 V)} -body {
    set result [retention 0.10 0.25]
    list [dict get $result retention_v] [expr {[dict get $result lobe0_retention_mv] < [dict get $result lobe1_retention_mv]}]
} -result {0.255 1}

test drv-one-first {A at 0.25 V holds a stored 1 at 0.255 V and not at 0.25 V} -body {
    set result [retention 0.25 0.10]
    list [dict get $result retention_v] [expr {[dict get $result lobe1_retention_mv] < [dict get $result lobe0_retention_mv]}]
} -result {0.255 1}

test drv-just-above {B at 0.245 V holds a stored 0 at 0.25 V and not at 0.245 V} -body {
    dict get [retention 0.10 0.245] retention_v
} -result 0.25

test drv-closed-at-top {a cell closed at 0.45 V reports one step above the scan} -body {
    dict get [retention 0.50 0.20] retention_v
} -result 0.455

test drv-open-at-floor {a cell open at the last step reports the floor of the scan} -body {
    dict get [retention 0.05 0.05] retention_v
} -result 0.1

# A stored 0 is read back with N1 under 0.2 V and N2 over 0.8 V, a stored 1
# the other way round.
proc kept {n1 n2} {
    figures drv_check fake_bit_levels 1.32 [list n1_level $n1 n2_level $n2]
}

# At the end of the hold a value is held while N1 and N2 keep their order.
test drv-check-zero {N1 at 0.19 V and N2 at 0.81 V is a kept 0, above and below} -body {
    kept 0.19 0.81
} -result {kept0_above 1 kept1_above 0 kept0_below 1 held0_below 1 kept1_below 0 held1_below 0}

test drv-check-zero-n1-high {N1 at 0.21 V is no kept 0, though N1 is still under N2} -body {
    kept 0.21 1.32
} -result {kept0_above 0 kept1_above 0 kept0_below 0 held0_below 1 kept1_below 0 held1_below 0}

test drv-check-zero-n2-low {N2 at 0.79 V is no kept 0} -body {
    kept 0 0.79
} -result {kept0_above 0 kept1_above 0 kept0_below 0 held0_below 1 kept1_below 0 held1_below 0}

test drv-check-one {N1 at 0.81 V and N2 at 0.19 V is a kept 1} -body {
    kept 0.81 0.19
} -result {kept0_above 0 kept1_above 1 kept0_below 0 held0_below 0 kept1_below 1 held1_below 1}

test drv-check-order {N1 1 mV over N2 is held as a 1 and not as a 0} -body {
    kept 0.501 0.500
} -result {kept0_above 0 kept1_above 0 kept0_below 0 held0_below 0 kept1_below 0 held1_below 1}

test drv-check-no-cell {a deck with no cell prints no figure} -body {
    figures drv_check ""
} -result {}

test drv-no-cell {a deck with no cell prints no figure} -body {
    figures drv ""
} -result {}

# The stand-in draws 90 pW from WBL and 100 pW from VDD in every case, 100 pW
# more from RBL when it is precharged, and V(RWL)^2 / r0 for a stored 0 or
# V(RWL)^2 / r1 for a stored 1. A ratio R needs 1 / r = 190 (R - 1) / (1440 - 90 R)
# in nS: 0.542797 G for 7.99x, 0.539905 G for 8.01x, 0.172249 G for 12x.
proc leak {r0 r1} {
    set result [figures leak fake_leak 1.2 [list r0 $r0 r1 $r1]]
    list [dict get $result ratio_0] [dict get $result ratio_1] [dict get $result standby_ratio]
}

test leak-zero-under {a stored 0 at 7.99x and a stored 1 at 12x give 7.99x} -body {
    leak 0.542797G 0.172249G
} -result {7.99 12 7.99}

test leak-one-under {a stored 0 at 12x and a stored 1 at 7.99x give 7.99x} -body {
    leak 0.172249G 0.542797G
} -result {12 7.99 7.99}

test leak-just-over {a stored 0 at 8.01x gives 8.01x} -body {
    leak 0.539905G 0.172249G
} -result {8.01 12 8.01}

test leak-pins {RBL precharged adds its 100 pW, and the floating stored 0 draws 90 + 100 + 165.8 pW} -body {
    set result [figures leak fake_leak 1.2 {r0 0.542797G r1 0.172249G}]
    list [dict get $result cell_pw_0_float] [format %.4g [expr {[dict get $result cell_pw_0_pre] - [dict get $result cell_pw_0_float]}]] \
        [dict get $result held_0_vdd] [dict get $result held_1_float]
} -result {355.8 100 1 1}

test leak-no-cell {a deck with no cell prints no figure} -body {
    figures leak ""
} -result {}

# Each stand-in holds one value, so the reads of the other value count as lost
test disturb-kept {a stored 1 that is read back as 1 is no flip} -body {
    set result [figures disturb fake_bit_kept 1.32]
    list [dict get $result lost1_reads1] [dict get $result lost1_reads16] [dict get $result flips] [dict get $result flips_0]
} -result {0 0 0 2}

test disturb-lost {a stored 1 that is read back as 0 flips under one read and under 16} -body {
    set result [figures disturb fake_bit_lost 1.32]
    list [dict get $result lost1_reads1] [dict get $result lost1_reads16] [dict get $result flips] [dict get $result flips_0]
} -result {1 1 2 0}

# A read holds RBL under 0.75 V for 1 us and half of each 0.1 ns edge
proc disturbed {flip_us {dip 0}} {
    set result [figures disturb fake_disturb 1.08 [list flip_us $flip_us dip $dip]]
    list [dict get $result lost1_reads1] [dict get $result lost1_reads16] [dict get $result flips]
}

test disturb-sixteen {a 1 lost after 8 us of RBL low survives one read and not 16} -body {
    disturbed 8
} -result {0 1 1}

test disturb-window-short {a 1 lost after 0.99 us of RBL low is lost in one read} -body {
    disturbed 0.99
} -result {1 1 2}

test disturb-window-long {a 1 lost after 1.01 us of RBL low survives one read} -body {
    disturbed 1.01
} -result {0 1 1}

test disturb-dip {N1 dipping by half of its 0.3 V while RBL is at VCC prints 150 mV} -body {
    dict get [figures disturb fake_disturb 1.08 {flip_us 100 dip 0.5}] n1_low1_reads16_mv
} -result 150

test disturb-no-cell {a deck with no cell prints no figure} -body {
    figures disturb ""
} -result {}

# The stand-in switches at 0.15 V with RWL at VCC and at 0.54 V with RWL at
# VDD, and drives (level - N1) / 10 kohm out of N1, so a level 1 mV past the
# switching point gives 1 mV and 0.1 uA.
proc trips {hi lo flip_hi} {
    set result [figures ncurve fake_ncurve 1.08 [list hi $hi lo $lo flip_hi $flip_hi]]
    set picked {}
    foreach name {write1_trip_mv write0_trip_mv write_trip_mv write_trip_ua flip1_trip_mv flip1_trip_ua} {
        lappend picked [dict get $result $name]
    }
    set picked
}

test ncurve-one-smaller {a written 1 with the smaller margin sets the write figures} -body {
    trips 0.2 0.03 0.8
} -result {50 120 50 5 260 26}

test ncurve-zero-smaller {a written 0 with the smaller margin sets the write figures} -body {
    trips 0.4 0.1 0.8
} -result {250 50 50 5 260 26}

test ncurve-one-short {a written 1 held 1 mV under the switching point gives -1 mV and -0.1 uA} -body {
    trips 0.149 0.03 0.541
} -result {-1 120 -1 -0.1 1 0.1}

test ncurve-zero-short {a written 0 held 1 mV over the switching point gives -1 mV} -body {
    lrange [trips 0.2 0.151 0.539] 1 4
} -result {-1 -1 -0.1 -1}

test ncurve-all-the-way {a write that takes N1 to the rail is held 5 mV short of it} -body {
    dict get [figures ncurve fake_ncurve 1.08 {hi 0.2 lo 0.03 flip_hi 2.0}] flip1_level_v
} -result 1.075

test ncurve-no-cell {a deck with no cell prints no figure} -body {
    figures ncurve ""
} -result {}

# The stand-in's DOUT15 and N1 rise with the same 50 ps edge as RWL_IN15, td
# and td_n1 after it, so each crosses half its swing that much later.
proc wake {td {td_n1 0.4n} {load 0} {sink 0}} {
    figures wake fake_cross 1.08 [list td $td td_n1 $td_n1 load $load sink $sink]
}

test wake-delay {an output 1.2 ns after the input gives 1.2 ns, and 0.8 ns after N1} -body {
    set result [wake 1.2n]
    list [dict get $result wake_to_read_ns] [dict get $result rbl_ns]
} -result {1.2 0.8}

test wake-just-over {an output 2.01 ns after the input gives 2.01 ns} -body {
    dict get [wake 2.01n] wake_to_read_ns
} -result 2.01

test wake-dead {an output that never rises gives the window end, 5 ns from the read less half the input edge} -body {
    dict get [wake 20n] wake_to_read_ns
} -result 4.975

# 10 uA for the 3 ns that RWL_IN15 is over half swing is 32.4 fJ at 1.08 V,
# and 10 uA sunk by the regulator at 0.3 V is 9 fJ that does not count.
test wake-energy {32.4 fJ from VDD counts and 9 fJ sunk in VCC does not} -body {
    set result [wake 1.2n 0.4n 10u 10u]
    list [dict get $result row_energy_fj] [dict get $result row_energy_vdd_fj] [dict get $result vcc_sunk_fj]
} -result {32.4 32.4 9}

test wake-no-cell {a deck with no cell prints no figure} -body {
    figures wake ""
} -result {}

# The standby stand-in of the block holds the deck's pattern in every cell at
# VCC and wakes it to full supply. Each cell draws 10 pA from VDD while it
# stores 0 and 2 pA while it stores 1, and the block 30 pW from VCC, at 1.2 V.
proc standby {parameters} {
    set defaults {lost_row -1 lost_column -1 dip_row -1 dip_column -1 dip 5m wrong_column -1 flip_at 1.5u
        zero_pa 10 one_pa 2 sink_pa 0}
    figures standby fake_standby_block 1.2 [dict merge $defaults $parameters]
}

# The power bench on stand-in periphery cells and lcsram_bit
proc standby_power {parameters} {
    figures standby_power fake_standby_power 1.2 [dict merge {column_flip 0} $parameters]
}

test standby-held {every value kept gives no error, the full 300 mV between the nodes and RWL15 at VCC} -body {
    set result [standby {}]
    lmap name {hold_errors hold_margin_mv rwl_standby_mv pattern_errors} {dict get $result $name}
} -result {0 300 300 0}

test standby-lost {a cell woken with the other rows that flips in standby is one error} -body {
    set result [standby {lost_row 3 lost_column 7}]
    list [dict get $result hold_errors] [dict get $result hold_margin_mv]
} -result {1 -300}

test standby-wrong-read {a wrong DOUT of row 15 is one error} -body {
    dict get [standby {wrong_column 4}] hold_errors
} -result 1

test standby-dip {a cell held at 5 mV and woken right is no error, and sets the margin} -body {
    set result [standby {dip_row 6 dip_column 3 dip 5m}]
    list [dict get $result hold_errors] [dict get $result hold_margin_mv]
} -result {0 5}

test standby-dip-first {the least margin is found in the first cell of the woken rows} -body {
    dict get [standby {dip_row 0 dip_column 0 dip 7m}] hold_margin_mv
} -result 7

test standby-dip-last {the least margin is found in the last cell of the woken rows} -body {
    dict get [standby {dip_row 14 dip_column 15 dip 7m}] hold_margin_mv
} -result 7

test standby-dip-read-row {the least margin is found in the last cell of the row read} -body {
    dict get [standby {dip_row 15 dip_column 15 dip 7m}] hold_margin_mv
} -result 7

# All 0: 256 * 10 pA * 1.2 V = 3.072 nW, all 1: 256 * 2 pA * 1.2 V = 0.6144 nW,
# checkerboard: 128 * 12 pA * 1.2 V = 1.8432 nW, each with 0.03 nW from VCC
test standby-block-power {the block's power by supply and pattern matches the stand-in's currents, and the greatest is taken} -body {
    set result [standby {}]
    lmap name {block_vdd_nw_all0 block_vcc_nw_all0 block_nw_all0 block_vdd_nw_all1 block_nw_all1
        block_vdd_nw_checker block_nw_checker block_nw} {dict get $result $name}
} -result {3.072 0.03 3.102 0.6144 0.6444 1.843 1.873 3.102}

test standby-block-power-ones {with the stored 1 leaking more the all-1 pattern is taken} -body {
    set result [standby {zero_pa 2 one_pa 10}]
    lmap name {block_nw_all0 block_nw_all1 block_nw} {dict get $result $name}
} -result {0.6444 3.102 3.102}

# 200 pA pushed into VCC against the 100 pA that Rvcc draws: VCC sinks 0.03 nW
test standby-block-sink {what VCC sinks is not taken off the block's power} -body {
    set result [standby {sink_pa 200}]
    lmap name {block_vcc_nw_all0 block_nw_all0 block_nw} {dict get $result $name}
} -result {-0.03 3.072 3.072}

test standby-pattern-lost {a cell out of its pattern when the power is taken is counted, and no block figure is printed} -body {
    set result [standby {lost_row 5 lost_column 9 flip_at 0.5u}]
    list [dict get $result pattern_errors] [dict exists $result block_nw] [dict exists $result block_nw_all0]
} -result {3 0 1}

test standby-cold {away from 27 C only the checkerboard's power is taken, with the hold, and no block figure is printed} -body {
    set result [standby {temp -40}]
    list [dict get $result block_nw_checker] [dict exists $result block_nw_all0] [dict exists $result block_nw] \
        [dict get $result hold_errors] [dict get $result pattern_errors]
} -result {1.873 0 0 0 0}

test standby-warm {just off 27 C the uniform patterns are not run} -body {
    dict exists [standby {temp 27.1}] block_nw_all0
} -result 0

test standby-no-cell {the standby deck with no block prints no figure} -body {
    figures standby ""
} -result {}

# RWL driver 1200 pW from VDD and 30 pW sunk into VCC, WWL driver 600: 1800
# a row. WBL driver 60 + 30, precharge 12, sense 120 + 12: 234 a column.
# (16 * 1800 + 16 * 234 + 120) / 1000 = 32.664 nW. Each cell 300 + 30 + 120
# + 12 + 30 = 492 pW in every pattern.
test standby-power {the powers by supply and their sums match the stand-in's resistors} -body {
    set result [standby_power {}]
    lmap name {rwl_driver_vdd_pw rwl_driver_vcc_pw wwl_driver_vdd_pw write_delay_vdd_pw wbl_driver_vdd_pw
        wbl_driver_vcc_pw rbl_precharge_vdd_pw sense_inverter_vdd_pw driver_pw_per_row column_pw periphery_nw
        cell_pw_column_a cell_pw_column_b cell_pw_column_c cell_pw_column} {dict get $result $name}
} -result {1200 -30 600 120 60 30 12 132 1800 234 32.66 492 492 492 492}

test standby-columns-held {the three columns of the power figures keep their patterns} -body {
    dict get [standby_power {}] column_errors
} -result 0

# column A all 0 and the 8 cells of 0 in column C turn to 1
test standby-columns-flipped {cells that leave their pattern are counted and give no column power} -body {
    set result [standby_power {column_flip 1}]
    list [dict get $result column_errors] [dict exists $result cell_pw_column] [dict exists $result cell_pw_column_a]
} -result {24 0 1}

test standby-no-cell {a deck with no cell prints no figure} -body {
    figures standby ""
} -result {}

test standby-power-no-cell {the power deck with no cells prints no figure} -body {
    figures standby_power ""
} -result {}

# The isolation stand-in reads back what each case wrote, in both cases:
# start 1 first, then start 0. Its faults fall in the case whose start is
# faulty_start.
proc isolation {parameters} {
    set defaults {wrong_read 0 faulty_start -1 disturbed_row -1 wwl_low 1.19}
    figures isolation fake_isolation_cross 1.32 [dict merge $defaults $parameters]
}

test isolation-clean {every read right and every other cell kept is no error} -body {
    set result [isolation {}]
    lmap name {errors_start1 errors_start0 errors wwl_far_v rbl_long_read_v} {dict get $result $name}
} -result {0 0 0 1.19 0}

test isolation-first-read {one wrong bit in the read after the first write is one error} -body {
    set result [isolation {wrong_read 1 faulty_start 1}]
    lmap name {errors_start1 errors_start0 errors} {dict get $result $name}
} -result {1 0 1}

test isolation-long-read {one wrong bit at the end of the long read is one error} -body {
    set result [isolation {wrong_read 2 faulty_start 0}]
    lmap name {errors_start1 errors_start0 errors} {dict get $result $name}
} -result {0 1 1}

test isolation-disturbed {an unselected cell of column 15 that flipped is one error} -body {
    set result [isolation {disturbed_row 7 faulty_start 1}]
    lmap name {errors_start1 errors_start0 errors} {dict get $result $name}
} -result {1 0 1}

test isolation-wwl-low {WWL15 at 1.05 V over the last nanosecond of the word of 0 is the far-cell level} -body {
    dict get [isolation {wwl_low 1.05}] wwl_far_v
} -result 1.05

test isolation-no-cell {a deck with no cell prints no figure} -body {
    figures isolation ""
} -result {}

# The write stand-in moves N2 of the far cell td_n2 after WWL15 crosses half
# swing, WWL15 td_wwl after the strobe's 50 ps edge starts, and RWL15 td_rwl.
proc block_write {parameters} {
    set defaults {td_wwl 0.1n td_wr 0.5n td_rwl 0.6n td_n2 1n lost 0 dip 0 dead 0}
    figures write fake_write_cross 1.08 [dict merge $defaults $parameters]
}

test write-block-time {N2 1.2 ns after WWL15 gives 1.2 ns for all six writes and 1.275 ns from the input} -body {
    set result [block_write {td_n2 1.2n}]
    list [dict get $result write_ns] [dict get $result write1_after_read_ns] [dict get $result write0_after_write_ns] \
        [dict get $result write_from_input_ns]
} -result {1.2 1.2 1.2 1.275}

test write-block-just-over {N2 2.01 ns after WWL15 gives 2.01 ns} -body {
    dict get [block_write {td_n2 2.01n}] write_ns
} -result 2.01

# four transients hold the six uniform writes and three the mixed ones
test write-block-runs {the nine writes take seven transients, near the limit as far from it} -body {
    list [dict get [block_write {td_n2 1.2n}] write_runs] [dict get [block_write {td_n2 2.01n}] write_runs]
} -result {7 7}

# The stand-in writes every bit alike, so the mixed word's three writes take
# the stand-in's time, each from its own start, and are printed apart.
test write-block-mixed {the mixed word's three writes are printed apart, with the slowest of each word} -body {
    set result [block_write {td_n2 1.2n}]
    lmap name {write1_mixed_standby_ns write1_mixed_after_read_ns write1_mixed_after_write_ns
        write1_mixed_after_read_from_input_ns write1_mixed_after_read_n2_v write_uniform_ns write_mixed_ns} {
        dict get $result $name
    }
} -result {1.2 1.2 1.2 1.275 0.3 1.2 1.2}

test write-block-lost {a word not kept at the check gives the window end, two cycles of strobe and one of wait less td_wwl} -body {
    dict get [block_write {lost 1}] write_ns
} -result 5.9

test write-block-dead-wwl {a WWL that never rises gives the window end from the strobe, 6 ns less half its edge} -body {
    set result [block_write {dead 1}]
    list [dict get $result write_ns] [dict get $result write_from_input_ns]
} -result {5.975 5.975}

test write-block-delays {WR 0.5 ns and RWL15 0.6 ns after the strobe give the chain's 0.475 ns and 0.5 ns from WWL15} -body {
    set result [block_write {}]
    list [dict get $result write_delay_ns] [dict get $result wwl_to_rwl_ns]
} -result {0.475 0.5}

test write-block-wwl-dip {a WWL15 held 0.15 V low while RWL15 is high is the far-cell level} -body {
    dict get [block_write {dip 0.15}] wwl_far_v
} -result 0.93

# write_mc includes write.sp and then picks the mixed word after a write;
# returns its figures with N2 td_n2 after WWL15
proc write_mc {td_n2} {
    global root
    set channel [open [file join $root benches write_mc.sp]]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open [file join $root tests cases fake_write_cross.sp]]
    set fake [read $channel]
    close $channel
    set deck [file join [temporaryDirectory] write_mc.sp]
    set out [open $deck w]
    puts $out [join [list [lindex $lines 0] ".param vdd=1.08 vcc=0.3" \
        ".param td_wwl=0.1n td_wr=0.5n td_rwl=0.6n td_n2=$td_n2 lost=0 dip=0 dead=0" $fake \
        {*}[from_benches [lrange $lines 1 end]]] \n]
    close $out
    set here [pwd]
    cd [temporaryDirectory]
    catch {exec ngspice -b $deck 2>@1} log
    cd $here
    file delete $deck
    set result {}
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        lappend result $name [format %.4g $value]
    }
    return $result
}

test write-mc-single {the mismatch deck runs the mixed word after a write alone and prints it as write_ns} -body {
    write_mc 1.3n
} -result {write1_mixed_after_write_ns 1.3 write1_mixed_after_write_from_input_ns 1.375 write1_mixed_after_write_n2_v 0.3 write1_mixed_after_write_wwl_v 1.08 write_ns 1.3 write_from_input_ns 1.375 write_runs 1}


test write-block-no-cell {a deck with no cell prints no figure} -body {
    figures write ""
} -result {}

# Every transient under benches/, tools/ and studies/ starts from an operating point
test no-uic {no deck under benches, tools or studies starts a transient with uic} -body {
    set decks {}
    foreach folder {benches tools studies} {
        lappend decks {*}[glob -nocomplain -directory [file join $root $folder] *.sp]
    }
    set decks [lsort $decks]
    if {[llength $decks] == 0} {
        return -code error "no deck under benches, tools or studies"
    }
    set found {}
    foreach deck $decks {
        set channel [open $deck]
        set number 0
        foreach line [split [read $channel] \n] {
            incr number
            if {[regexp -nocase {^\s*\.?tran\M.*\muic\M} $line]} {
                lappend found [file tail $deck]:$number
            }
        }
        close $channel
    }
    set found
} -result {}

cleanupTests
