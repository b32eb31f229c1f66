package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python /opt/eda/bin/python3
if {[info exists ::env(PYTHON_EXE)]} {
    set python $::env(PYTHON_EXE)
}

# Piecewise-linear inverter on a 1 V supply: 1 below LOW, 0 above HIGH
proc pwl {low high z} {
    if {$z <= $low} {
        return 1.0
    }
    if {$z >= $high} {
        return 0.0
    }
    return [expr {1.0 - ($z - $low) / ($high - $low)}]
}

# A table in the form that benches/snm.sp writes. Curve A is N2 against N1
# with its step at A_LOW..A_HIGH, curve B is N1 against N2 at B_LOW..B_HIGH.
proc table {name a_low a_high b_low b_high {rise 0}} {
    set path [file join [temporaryDirectory] $name.txt]
    set channel [open $path w]
    puts $channel " v-sweep n1a n2a n1b n2b"
    for {set i 0} {$i <= 400} {incr i} {
        set z [expr {$i / 400.0}]
        set n2a [pwl $a_low $a_high $z]
        if {$i == 100} {
            set n2a [expr {$n2a + $rise}]
        }
        puts $channel [format "%d %.6f %.6f %.6f %.6f" $i $z $n2a [pwl $b_low $b_high $z] $z]
    }
    close $channel
    return $path
}

# Runs tools/snm_square.py; returns the exit code and the output
proc square {path} {
    global root python
    set code 0
    if {[catch {exec $python [file join $root tools snm_square.py] $path 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Lobes and margin in mV, rounded to 1 mV
proc margins {path} {
    lassign [square $path] code output
    if {$code != 0} {
        return "exit $code: $output"
    }
    set result [list]
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        lappend result $name [expr {round($value)}]
    }
    return $result
}

# With both steps 0.2 V wide, the largest square in the lobe of a stored 0 has
# its corners at (0, B_HIGH) and on the slope of curve A, so its side is
# (0.2 (1 - B_HIGH) + A_LOW) / 1.2, and that of a stored 1 is
# (0.2 (1 - A_HIGH) + B_LOW) / 1.2.
test snm-square-symmetric {two equal curves stepping at 0.4..0.6 V give a 400 mV square in both lobes} -body {
    margins [table symmetric 0.4 0.6 0.4 0.6]
} -result {lobe0_mv 400 lobe1_mv 400 snm_mv 400}

test snm-square-smaller-one {a smaller lobe of a stored 1 is the margin} -body {
    margins [table smaller_one 0.4 0.6 0.3 0.5]
} -result {lobe0_mv 417 lobe1_mv 317 snm_mv 317}

test snm-square-smaller-zero {a smaller lobe of a stored 0 is the margin} -body {
    margins [table smaller_zero 0.3 0.5 0.4 0.6]
} -result {lobe0_mv 317 lobe1_mv 417 snm_mv 317}

test snm-square-one-state {curves with a gain of 0.5 cross once and hold no value, so the margin is 0} -body {
    margins [table one_state -0.5 1.5 -0.5 1.5]
} -result {lobe0_mv 0 lobe1_mv 0 snm_mv 0}

test snm-square-wobble {a curve rising by 0.5 mV is still read as an inverter} -body {
    lindex [square [table wobble 0.4 0.6 0.4 0.6 0.0005]] 0
} -result 0

test snm-square-rising {a curve rising by 1.5 mV is refused} -body {
    square [table rising 0.4 0.6 0.4 0.6 0.0015]
} -match glob -result {1 {*rises by more than 1 mV*}}

test snm-square-missing {a missing table fails} -body {
    square [file join [temporaryDirectory] no_such_vtc.txt]
} -match glob -result {1 {*No such file*}}

test snm-square-empty {an empty table fails} -body {
    set path [file join [temporaryDirectory] empty.txt]
    close [open $path w]
    square $path
} -match glob -result {1 {*empty}}

test snm-square-garbled {a field that is no number fails} -body {
    set path [table garbled 0.4 0.6 0.4 0.6]
    set channel [open $path a]
    puts $channel "401 1.0 0.0 nan? 1.0"
    close $channel
    square $path
} -match glob -result {1 {*not a number*}}

test snm-square-short-row {a row with a missing column fails} -body {
    set path [table short 0.4 0.6 0.4 0.6]
    set channel [open $path a]
    puts $channel "401 1.0 0.0 0.0"
    close $channel
    square $path
} -match glob -result {1 {*4 fields, 5 in the header}}

test snm-square-no-header {a table without the curve columns fails} -body {
    set path [file join [temporaryDirectory] no_header.txt]
    set channel [open $path w]
    puts $channel "0 0.0 1.0 1.0 0.0"
    close $channel
    square $path
} -match glob -result {1 {*lacks n1a n2a n1b n2b}}

foreach name {symmetric smaller_one smaller_zero one_state wobble rising empty garbled short no_header} {
    file delete [file join [temporaryDirectory] $name.txt]
}
cleanupTests
