# Runs the own tests. A failing test must be listed in signoff/pending as
# esktile:test:NAME, and a listed test that passes must be taken off the list.
# Ends with the line "N passed, N failed".

set root [file dirname [file dirname [file normalize [info script]]]]

proc listed_misses {path} {
    set misses {}
    if {![file readable $path]} {
        puts stderr "tests: $path cannot be read"
        exit 1
    }
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[regexp {^esktile:test:(\S+)} $line -> name]} {
            lappend misses $name
        }
    }
    close $channel
    return $misses
}

set failed_run [catch {exec tclsh [file join $root tests all.tcl] 2>@1} output]
puts $output
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failed]} {
    puts "tests: no tcltest summary was printed, so the run is counted as failed"
    puts "0 passed, 1 failed"
    exit 1
}
if {$skipped > 0} {
    puts "tests: $skipped tests were skipped, and a skip is not a pass"
}
set failures [regexp -all -inline {==== (\S+) FAILED} $output]
set names [lsort -unique [lmap {all name} $failures {set name}]]
set misses [listed_misses [file join $root signoff pending]]

set status 0
foreach name $names {
    if {$name in $misses} {
        puts "tests: $name fails and is a listed miss"
    } else {
        puts "tests: $name fails and is not listed in signoff/pending"
        set status 1
    }
}
foreach name $misses {
    if {$name ni $names} {
        puts "tests: $name is listed as a miss but did not fail; take its row off signoff/pending"
        set status 1
    }
}
if {[llength $names] != $failed || $skipped > 0} {
    set status 1
}
set line "[expr {$passed}] passed, [expr {$failed + $skipped}] failed"
file mkdir [file join $root build]
set channel [open [file join $root build tests.summary] w]
puts $channel $line
close $channel
puts $line
exit $status
