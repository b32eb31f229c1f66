package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Runs BENCH with the stand-in cell CASE and returns its "name = value" figures
proc figures {bench case {vdd 1.08}} {
    global root
    set deck [file join [temporaryDirectory] $bench-$case.sp]
    set channel [open [file join $root benches $bench.sp]]
    set lines [split [read $channel] \n]
    close $channel
    set out [open $deck w]
    puts $out [lindex $lines 0]
    puts $out ".param vdd=$vdd vcc=0.3"
    if {$case ne ""} {
        set cell [open [file join $root tests cases $case.sp]]
        puts $out [read $cell]
        close $cell
    }
    puts $out [join [lrange $lines 1 end] \n]
    close $out
    catch {exec ngspice -b $deck 2>@1} log
    file delete $deck
    set result {}
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        lappend result $name [format %.4g $value]
    }
    return $result
}

test write-cell-flip {the write time is WWL at half swing to N2 under 10 % of its start} -body {
    # N2 crosses 0.03 V at 5.1 + 0.9 * 0.4 = 5.46 ns, and the window starts at 5.025 ns
    figures write_cell fake_bit_flip
} -result {write1_ns 0.435 write1_after_read_ns 0.435}

test write-cell-stuck {a cell that never flips reports the window end} -body {
    figures write_cell fake_bit_stuck
} -result {write1_ns 9.975 write1_after_read_ns 9.975}

test write-cell-dip {a dip that is restored is no write} -body {
    figures write_cell fake_bit_dip
} -result {write1_ns 9.975 write1_after_read_ns 9.975}

test write-cell-no-cell {a deck with no cell prints no figure} -body {
    figures write_cell ""
} -result {}

test wbl-hold-lost {a stored 1 read back as 0 counts as lost} -body {
    figures wbl_hold fake_bit_lost 1.32
} -result {lost 1}

test wbl-hold-kept {a stored 1 read back as 1 is kept} -body {
    figures wbl_hold fake_bit_kept 1.32
} -result {lost 0}

test wbl-hold-no-cell {a deck with no cell prints no figure} -body {
    figures wbl_hold ""
} -result {}

cleanupTests
