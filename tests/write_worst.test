package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches write_worst.tcl]

proc complaint {script} {
    catch {uplevel 1 $script} message
    return $message
}

test greatest-later {the greater of two, listed second} -body {
    greatest {a 0.8 b 1.3} {a b}
} -result 1.3

test greatest-earlier {the greater of two, listed first} -body {
    greatest {a 1.3 b 0.8} {a b}
} -result 1.3

test greatest-negative {the greater of two values under 0} -body {
    greatest {a -0.2 b -0.1} {b a}
} -result -0.1

test greatest-names-only {a figure not named is not picked} -body {
    greatest {a 0.8 b 1.3 c 9.9} {a b}
} -result 1.3

test greatest-missing {a named figure that was not printed is an error} -body {
    complaint {greatest {a 0.8} {a b}}
} -result {no figure b}

test greatest-garbled {a value that is not a number is an error} -body {
    complaint {greatest {a 0.8 b nan(ind)} {a b}}
} -result {b = nan(ind) is not a number}

test greatest-none {no name to pick from is an error} -body {
    complaint {greatest {a 0.8} {}}
} -result {no figure to pick from}

test log-figures {only "name = value" lines are figures} -body {
    log_figures "cross               =  6.7e-09\nwrite1_standby_ns = 0.93\nnote: done"
} -result {write1_standby_ns 0.93}

test log-twice {a figure printed twice is an error} -body {
    complaint {log_figures "a = 1\na = 2"}
} -result {a is printed twice}

set six "write1_standby_ns = 0.93\nwrite1_after_read_ns = 1.21\nwrite1_after_write_ns = 1.19\nwrite0_standby_ns = 0.65\nwrite0_after_read_ns = 0.67\nwrite0_after_write_ns = 0.66"
set highs "write0_standby_n1_high_v = 0.08\nwrite0_after_read_n1_high_v = 0.21\nwrite0_after_write_n1_high_v = 0.06\ntrip_n1_v = 0.57"

proc run_script {text} {
    set log [makeFile $text worst.log]
    set status [catch {exec tclsh [file join $::root benches write_worst.tcl] $log 2>@1} output]
    removeFile worst.log
    list $status $output
}

test script-worst {the script prints the slowest write and the trip point less the highest N1} -body {
    run_script "$six\n$highs"
} -result {0 {write_ns = 1.21
write0_margin_mv = 360}}

test script-five {a log with five of the six writes fails} -body {
    run_script [join [lrange [split $six \n] 0 4] \n]\n$highs
} -match glob -result {1 {write_worst: no figure write0_after_write_ns*}}

test script-no-trip {a log without the trip point fails} -body {
    run_script "$six\n[join [lrange [split $highs \n] 0 2] \n]"
} -match glob -result {1 {write_worst: no figure trip_n1_v*}}

test script-no-log {a missing log fails} -body {
    set status [catch {exec tclsh [file join $root benches write_worst.tcl] [file join [temporaryDirectory] none.log] 2>@1} output]
    list $status [string match {write_worst: couldn't open*} $output]
} -result {1 1}

# the block bench's post script: the slowest write on both arcs and the lowest WWL
source [file join $root benches write_block.tcl]
set inputs "write1_standby_from_input_ns = 1.03\nwrite1_after_read_from_input_ns = 1.31\nwrite1_after_write_from_input_ns = 1.29\nwrite0_standby_from_input_ns = 0.75\nwrite0_after_read_from_input_ns = 0.77\nwrite0_after_write_from_input_ns = 0.76"
set levels "write0_standby_wwl_v = 1.19\nwrite0_after_read_wwl_v = 1.17\nwrite0_after_write_wwl_v = 1.18"
# the mixed word, each write faster than the slowest uniform one, 1.21 ns
set mixed "write1_mixed_standby_ns = 1.01\nwrite1_mixed_after_read_ns = 1.15\nwrite1_mixed_after_write_ns = 1.2\nwrite1_mixed_standby_from_input_ns = 1.11\nwrite1_mixed_after_read_from_input_ns = 1.25\nwrite1_mixed_after_write_from_input_ns = 1.3"

proc run_block {text} {
    set log [makeFile $text block.log]
    set status [catch {exec tclsh [file join $::root benches write_block.tcl] $log 2>@1} output]
    removeFile block.log
    list $status $output
}

test block-lines {the slowest write from WWL and from the input, each word apart, and the lowest WWL} -body {
    run_block "$six\n$inputs\n$levels\n$mixed"
} -result {0 {write_ns = 1.21
write_uniform_ns = 1.21
write_mixed_ns = 1.2
write_from_input_ns = 1.31
wwl_far_v = 1.17}}

test block-least-later {the lower WWL listed last is the one printed} -body {
    lindex [block_lines [log_figures "$six\n$inputs\n$mixed\nwrite0_standby_wwl_v = 1.19\nwrite0_after_read_wwl_v = 1.18\nwrite0_after_write_wwl_v = 1.15"]] 4
} -result {wwl_far_v = 1.15}

test block-least-earlier {the lower WWL listed first is the one printed} -body {
    lindex [block_lines [log_figures "$six\n$inputs\n$mixed\nwrite0_standby_wwl_v = 1.15\nwrite0_after_read_wwl_v = 1.18\nwrite0_after_write_wwl_v = 1.19"]] 4
} -result {wwl_far_v = 1.15}

# a mixed write 10 ps slower than the slowest uniform one sets both arcs
test block-mixed-slowest {a mixed write slower than every uniform one is the row's figure} -body {
    set slow [string map {"after_write_ns = 1.2\n" "after_write_ns = 1.22\n" "after_write_from_input_ns = 1.3" "after_write_from_input_ns = 1.32"} $mixed]
    lrange [block_lines [log_figures "$six\n$inputs\n$levels\n$slow"]] 0 3
} -result {{write_ns = 1.22} {write_uniform_ns = 1.21} {write_mixed_ns = 1.22} {write_from_input_ns = 1.32}}

test block-no-mixed {a log without the mixed word fails} -body {
    run_block "$six\n$inputs\n$levels"
} -match glob -result {1 {write_block: no figure write1_mixed_standby_ns*}}

test block-no-input-arc {a log without the arcs from the input fails} -body {
    run_block "$six\n$levels\n$mixed"
} -match glob -result {1 {write_block: no figure write1_standby_from_input_ns*}}

test block-garbled-level {a WWL level that is not a number fails} -body {
    run_block "$six\n$inputs\n$mixed\nwrite0_standby_wwl_v = nan\nwrite0_after_read_wwl_v = 1.17\nwrite0_after_write_wwl_v = 1.18"
} -match glob -result {1 {write_block: write0_standby_wwl_v = nan is not a number*}}

cleanupTests
