package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches write_slowest.tcl]

proc complaint {script} {
    catch {uplevel 1 $script} message
    return $message
}

test slowest-later {the slower of two, listed second} -body {
    slowest {a 0.8 b 1.3} {a b}
} -result 1.3

test slowest-earlier {the slower of two, listed first} -body {
    slowest {a 1.3 b 0.8} {a b}
} -result 1.3

test slowest-names-only {a figure not named is not picked} -body {
    slowest {a 0.8 b 1.3 c 9.9} {a b}
} -result 1.3

test slowest-missing {a named figure that was not printed is an error} -body {
    complaint {slowest {a 0.8} {a b}}
} -result {no figure b}

test slowest-garbled {a value that is not a number is an error} -body {
    complaint {slowest {a 0.8 b nan(ind)} {a b}}
} -result {b = nan(ind) is not a number}

test slowest-none {no name to pick from is an error} -body {
    complaint {slowest {a 0.8} {}}
} -result {no figure to pick from}

test log-figures {only "name = value" lines are figures} -body {
    log_figures "cross               =  6.7e-09\nwrite1_standby_ns = 0.93\nnote: done"
} -result {write1_standby_ns 0.93}

test log-twice {a figure printed twice is an error} -body {
    complaint {log_figures "a = 1\na = 2"}
} -result {a is printed twice}

proc run_script {text} {
    set log [makeFile $text slowest.log]
    set status [catch {exec tclsh [file join $::root benches write_slowest.tcl] $log 2>@1} output]
    removeFile slowest.log
    list $status $output
}

test script-six {the script prints the slowest of the six writes} -body {
    run_script "write1_standby_ns = 0.93\nwrite1_after_read_ns = 1.21\nwrite1_after_write_ns = 1.19\nwrite0_standby_ns = 0.65\nwrite0_after_read_ns = 0.67\nwrite0_after_write_ns = 0.66"
} -result {0 {write_ns = 1.21}}

test script-five {a log with five of the six writes fails} -body {
    run_script "write1_standby_ns = 0.93\nwrite1_after_read_ns = 1.21\nwrite1_after_write_ns = 1.19\nwrite0_standby_ns = 0.65\nwrite0_after_read_ns = 0.67"
} -match glob -result {1 {write_slowest: no figure write0_after_write_ns*}}

test script-no-log {a missing log fails} -body {
    set status [catch {exec tclsh [file join $root benches write_slowest.tcl] [file join [temporaryDirectory] none.log] 2>@1} output]
    list $status [string match {write_slowest: couldn't open*} $output]
} -result {1 1}

cleanupTests
