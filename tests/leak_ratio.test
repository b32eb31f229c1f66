package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches leak_ratio.tcl]

proc complaint {script} {
    catch {uplevel 1 $script} message
    return $message
}

test least-later {the smaller of two, listed second} -body {
    least {a 12.5 b 7.05} {a b}
} -result 7.05

test least-earlier {the smaller of two, listed first} -body {
    least {a 7.05 b 12.5} {a b}
} -result 7.05

test least-missing {a named figure that was not printed is an error} -body {
    complaint {least {a 7.05} {a b}}
} -result {no figure b}

test least-garbled {a value that is not a number is an error} -body {
    complaint {least {a 7.05 b 1.2.3} {a b}}
} -result {b = 1.2.3 is not a number}

test least-nan {nan, which Tcl takes for a double, is an error} -body {
    complaint {least {a nan b 7.05} {a b}}
} -result {a = nan is not a number}

test least-none {no name to pick from is an error} -body {
    complaint {least {a 7.05} {}}
} -result {no figure to pick from}

# A run that holds both values; stored 0 at 8x and stored 1 at 100x
proc held_run {{changes {}}} {
    set figures [dict create \
        held_0_float 1 cell_pw_0_float 16.5 held_0_vdd 1 cell_pw_0_vdd 132 \
        held_1_float 1 cell_pw_1_float 1.2 held_1_vdd 1 cell_pw_1_vdd 120]
    dict merge $figures $changes
}

test ratio-zero-smaller {the stored 0 has the smaller ratio} -body {
    ratio_lines [held_run]
} -result {{ratio_0 = 8} {ratio_1 = 100} {standby_ratio = 8}}

test ratio-one-smaller {the stored 1 has the smaller ratio} -body {
    ratio_lines [held_run {cell_pw_1_float 15.1}]
} -result {{ratio_0 = 8} {ratio_1 = 7.947} {standby_ratio = 7.947}}

test ratio-just-under {a stored 0 at 16.52 pW gives 7.99x, under the limit of 8x} -body {
    lindex [ratio_lines [held_run {cell_pw_0_float 16.52}]] end
} -result {standby_ratio = 7.99}

test ratio-lost {a value lost in the RWL-high case has no ratio} -body {
    complaint {ratio_lines [held_run {held_1_vdd 0}]}
} -result {stored 1 is not held in the vdd case}

test ratio-missing {a run without the floating power of a stored 0 fails} -body {
    complaint {ratio_lines [dict remove [held_run] cell_pw_0_float]}
} -result {no figure cell_pw_0_float}

test ratio-garbled {a power that is not a number fails} -body {
    complaint {ratio_lines [held_run {cell_pw_1_vdd -nan}]}
} -result {cell_pw_1_vdd = -nan is not a number}

test ratio-no-power {a cell that gives power back at VCC fails} -body {
    complaint {ratio_lines [held_run {cell_pw_0_float -0.2}]}
} -result {cell_pw_0_float is not a power drawn by the cell}

proc run_script {text} {
    set log [makeFile $text leak.log]
    set status [catch {exec tclsh [file join $::root benches leak_ratio.tcl] $log 2>@1} output]
    removeFile leak.log
    list $status $output
}

test script-ratio {the script prints both ratios and the smaller one} -body {
    set text {}
    dict for {name value} [held_run] {
        append text "$name = $value\n"
    }
    run_script $text
} -result {0 {ratio_0 = 8
ratio_1 = 100
standby_ratio = 8}}

test script-twice {a log that prints a power twice fails} -body {
    run_script "cell_pw_0_float = 16.5\ncell_pw_0_float = 16.6\n"
} -match glob -result {1 {leak_ratio: cell_pw_0_float is printed twice*}}

test script-no-log {a missing log fails} -body {
    set status [catch {exec tclsh [file join $root benches leak_ratio.tcl] [file join [temporaryDirectory] none.log] 2>@1} output]
    list $status [string match {leak_ratio: couldn't open*} $output]
} -result {1 1}

cleanupTests
