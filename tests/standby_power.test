package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches standby_power.tcl]

proc complaint {script} {
    catch {uplevel 1 $script} message
    return $message
}

set supplies "rwl_driver_vdd_pw = 150\nrwl_driver_vcc_pw = -40\nwwl_driver_vdd_pw = 900\nwrite_delay_vdd_pw = 30\nwbl_driver_vdd_pw = 20\nwbl_driver_vcc_pw = 5\nrbl_precharge_vdd_pw = 1\nsense_inverter_vdd_pw = 100\ncolumn_errors = 0"

proc run_power {text} {
    set log [makeFile $text standby.log]
    set status [catch {exec tclsh [file join $::root benches standby_power.tcl] $log 2>@1} output]
    removeFile standby.log
    list $status $output
}

# row 150 + 900, the sunk 40 pW not taken off; column 20 + 5 + 1 + 100;
# block (16 * 1050 + 16 * 126 + 30) / 1000 nW
test power-lines {the row, column and block sums and the worst column pattern} -body {
    run_power "$supplies\ncell_pw_column_a = 19.1\ncell_pw_column_b = 1.2\ncell_pw_column_c = 10.2"
} -result {0 {driver_pw_per_row = 1050
column_pw = 126
periphery_nw = 18.85
cell_pw_column = 19.1}}

test power-worst-later {the column pattern that leaks most, listed last} -body {
    lindex [power_lines [log_figures "$supplies\ncell_pw_column_a = 1.2\ncell_pw_column_b = 10.2\ncell_pw_column_c = 19.1"]] 3
} -result {cell_pw_column = 19.1}

test power-worst-earlier {the column pattern that leaks most, listed first} -body {
    lindex [power_lines [log_figures "$supplies\ncell_pw_column_a = 19.1\ncell_pw_column_b = 10.2\ncell_pw_column_c = 1.2"]] 3
} -result {cell_pw_column = 19.1}

test power-sunk-either-supply {a supply that sinks adds nothing, whichever it is} -body {
    drawn [log_figures "a = -40\nb = 150"] {a b}
} -result 150.0

test power-drawn-both {two supplies that deliver are both counted} -body {
    drawn [log_figures "a = 40\nb = 150"] {b a}
} -result 190.0

test power-missing-pattern {a log without a column pattern fails} -body {
    run_power "$supplies\ncell_pw_column_a = 19.1\ncell_pw_column_b = 1.2"
} -match glob -result {1 {standby_power: no figure cell_pw_column_c*}}

test power-missing-supply {a log without one driver's supply fails} -body {
    run_power "[join [lrange [split $supplies \n] 1 end] \n]\ncell_pw_column_a = 19.1\ncell_pw_column_b = 1.2\ncell_pw_column_c = 10.2"
} -match glob -result {1 {standby_power: no figure rwl_driver_vdd_pw*}}

test power-column-lost {one cell out of its column pattern withholds the column power} -body {
    lassign [run_power "[string map {{column_errors = 0} {column_errors = 1}} $supplies]\ncell_pw_column_a = 19.1\ncell_pw_column_b = 1.2\ncell_pw_column_c = 10.2"] status output
    list $status [regexp -line {^periphery_nw = 18.85$} $output] [regexp {cell_pw_column =} $output] \
        [regexp {1 cells of the column patterns lost their value} $output]
} -result {0 1 0 1}

test power-column-unchecked {a log without the pattern count fails} -body {
    run_power "[string map {{column_errors = 0} {}} $supplies]\ncell_pw_column_a = 19.1\ncell_pw_column_b = 1.2\ncell_pw_column_c = 10.2"
} -match glob -result {1 {standby_power: no figure column_errors*}}

test power-garbled {a power that is not a number fails} -body {
    complaint {drawn [log_figures "a = nan"] {a}}
} -result {a = nan is not a number}

test power-no-log {a missing log fails} -body {
    set status [catch {exec tclsh [file join $root benches standby_power.tcl] [file join [temporaryDirectory] none.log] 2>@1} output]
    list $status [string match {standby_power: couldn't open*} $output]
} -result {1 1}

cleanupTests
