package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python /opt/eda/bin/python3
if {[info exists ::env(PYTHON_EXE)]} {
    set python $::env(PYTHON_EXE)
}

# All case layouts in one KLayout run
set cases [file join [temporaryDirectory] check_cases]
file delete -force $cases
set generator_failed [catch {exec $python [file join $root tests cases check_cases.py] $cases 2>@1} generator_log]

# Runs checks/SCRIPT.py on GDS with top cell CELL; returns the exit code and the output
proc run_check {script gds cell args} {
    global root python
    set code 0
    if {[catch {exec $python [file join $root checks $script.py] $gds $cell {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

proc check {script case args} {
    global cases
    run_check $script [file join $cases $case.gds] $case {*}$args
}

# Exit code, the verdict of the last line, and the first value PATTERN captures
proc outcome {run {pattern {}}} {
    lassign $run code output
    set last [lindex [split [string trim $output] \n] end]
    set verdict none
    regexp {^\w+:(?: \S+)? (PASS|FAIL)} $last -> verdict
    set result [list $code $verdict]
    if {$pattern ne ""} {
        set value none
        regexp -line $pattern $output -> value
        lappend result $value
    }
    return $result
}

proc said {run text} {
    string match *$text* [lindex $run 1]
}

test checks-cases {the case generator writes every case} -body {
    list $generator_failed [llength [glob -nocomplain -directory $cases *.gds]]
} -result {0 59}

# Guard ring and taps, at a tap pitch of 10 um

test ring-closed {a closed ring around every device passes} -body {
    set run [check ring_check ring_closed --tap-pitch 10]
    outcome $run {guard ring closed, holes (\d+)}
} -result {0 PASS 1}

test ring-gap-grid {a ring cut by one grid step is open} -body {
    set run [check ring_check ring_gap_grid --tap-pitch 10]
    list {*}[outcome $run {gap (\S+) um}] [said $run "FAIL: guard ring is open"]
} -result {1 FAIL 0.005 1}

test ring-gap-wide {a ring cut by 0.5 um is open} -body {
    set run [check ring_check ring_gap_wide --tap-pitch 10]
    list {*}[outcome $run {gap (\S+) um}] [said $run "FAIL: guard ring is open"]
} -result {1 FAIL 0.500 1}

test ring-rows {tie rows that split the inside of a ring keep it closed} -body {
    outcome [check ring_check ring_rows --tap-pitch 10] {guard ring closed, holes (\d+)}
} -result {0 PASS 2}

test ring-rows-gap {a cut ring with tie rows across it is open} -body {
    set run [check ring_check ring_rows_gap --tap-pitch 10]
    list {*}[outcome $run] [said $run "FAIL: guard ring is open"]
} -result {1 FAIL 1}

test ring-none {devices with no ring around them fail} -body {
    set run [check ring_check ring_none --tap-pitch 10]
    list {*}[outcome $run] [said $run "FAIL: no guard ring"]
} -result {1 FAIL 1}

test ring-outside {a device outside a closed ring fails} -body {
    set run [check ring_check ring_outside --tap-pitch 10]
    list {*}[outcome $run] [said $run "outside the guard ring"]
} -result {1 FAIL 1}

test ring-metal-short {ring active that Metal1 misses fails} -body {
    set run [check ring_check ring_metal_short --tap-pitch 10]
    list {*}[outcome $run] [said $run "not covered by Metal1"]
} -result {1 FAIL 1}

test ring-empty {a ring with no device inside fails} -body {
    set run [check ring_check ring_empty --tap-pitch 10]
    list {*}[outcome $run] [said $run "holds no gate"]
} -result {1 FAIL 1}

test ring-tap-at {a gate exactly half a pitch from a tie passes} -body {
    outcome [check ring_check ring_tap_at --tap-pitch 10] {worst gate to substrate tie (\S+) um}
} -result {0 PASS 5.000}

test ring-tap-over {a gate one grid step past half a pitch fails} -body {
    outcome [check ring_check ring_tap_over --tap-pitch 10] {worst gate to substrate tie (\S+) um}
} -result {1 FAIL 5.005}

test ring-well-no-tie {an n-well with no n-well tie fails} -body {
    set run [check ring_check ring_well_no_tie --tap-pitch 10]
    list {*}[outcome $run] [said $run "holds no n-well tie"]
} -result {1 FAIL 1}

test ring-no-pitch {the ring check without a tap pitch cannot run} -body {
    outcome [check ring_check ring_closed]
} -result {2 FAIL}

# LU.b, with an n-well tie 38 um from any substrate tie in each case

test latchup-at-limit {N+ whose far edge is 20.00 um from a tie passes} -body {
    outcome [check latchup_check lu_at_limit] {worst N\+ to substrate tie (\S+) um}
} -result {0 PASS 20.000}

test latchup-over {N+ whose far edge is 20.01 um from a tie fails} -body {
    outcome [check latchup_check lu_over] {worst N\+ to substrate tie (\S+) um}
} -result {1 FAIL 20.010}

test latchup-diagonal {a tie 15.5 um off in x and in y is 21.92 um away, and fails} -body {
    lassign [outcome [check latchup_check lu_diagonal] {worst N\+ to substrate tie (\S+) um}] code verdict worst
    list $code $verdict [expr {$worst >= 21.921 && $worst <= 21.923}]
} -result {1 FAIL 1}

test latchup-diagonal-inside {a tie 14.13 um off in x and in y is 19.983 um away, and passes} -body {
    lassign [outcome [check latchup_check lu_diagonal_inside] {worst N\+ to substrate tie (\S+) um}] code verdict worst
    list $code $verdict [expr {$worst >= 19.983 && $worst <= 19.985}]
} -result {0 PASS 1}

test latchup-two-near-first {of two N+ areas the farther sets the figure} -body {
    outcome [check latchup_check lu_two_near_first] {worst N\+ to substrate tie (\S+) um}
} -result {0 PASS 15.000}

test latchup-two-far-first {the farther N+ area sets the figure in the other order too} -body {
    outcome [check latchup_check lu_two_far_first] {worst N\+ to substrate tie (\S+) um}
} -result {0 PASS 15.000}

test latchup-no-tie {N+ with no substrate tie at all fails} -body {
    set run [check latchup_check lu_no_tie]
    list {*}[outcome $run] [said $run "no substrate tie"]
} -result {1 FAIL 1}

test latchup-no-nplus {a layout with no N+ outside a well passes and says so} -body {
    set run [check latchup_check lu_no_nplus]
    list {*}[outcome $run] [said $run "no N+ area outside a well"]
} -result {0 PASS 1}

test latchup-bad-limit {a limit that is not a number cannot run} -body {
    outcome [check latchup_check lu_at_limit --limit twenty]
} -result {2 FAIL}

# Wide-metal spacing: case, rule, exit code, verdict, and the figure of that rule

foreach {case rule code verdict figure} {
    wm_m1e_at       M1.e   0 PASS {violations 0, smallest space 0.220 um}
    wm_m1e_under    M1.e   1 FAIL {violations 1, smallest space 0.215 um}
    wm_m1e_narrow   M1.e   0 PASS {no wide line}
    wm_m1e_short    M1.e   0 PASS {violations 0, no space under 0.440 um}
    wm_m2e_at       M2.e   0 PASS {violations 0, smallest space 0.240 um}
    wm_m2e_under    M2.e   1 FAIL {violations 1, smallest space 0.235 um}
    wm_m2e_narrow   M2.e   0 PASS {no wide line}
    wm_m2e_short    M2.e   0 PASS {violations 0, no space under 0.480 um}
    wm_m3e_at       M3.e   0 PASS {violations 0, smallest space 0.240 um}
    wm_m3e_under    M3.e   1 FAIL {violations 1, smallest space 0.235 um}
    wm_m4e_at       M4.e   0 PASS {violations 0, smallest space 0.240 um}
    wm_m4e_under    M4.e   1 FAIL {violations 1, smallest space 0.235 um}
    wm_m5e_at       M5.e   0 PASS {violations 0, smallest space 0.240 um}
    wm_m5e_under    M5.e   1 FAIL {violations 1, smallest space 0.235 um}
    wm_m5e_narrow   M5.e   0 PASS {no wide line}
    wm_m5e_short    M5.e   0 PASS {violations 0, no space under 0.480 um}
    wm_m1f_at       M1.f   0 PASS {violations 0, smallest space 0.600 um}
    wm_m1f_under    M1.f   1 FAIL {violations 1, smallest space 0.595 um}
    wm_m1f_narrow   M1.f   0 PASS {no wide line}
    wm_m1f_short    M1.f   0 PASS {violations 0, no space under 1.200 um}
    wm_m2f_at       M2.f   0 PASS {violations 0, smallest space 0.600 um}
    wm_m2f_under    M2.f   1 FAIL {violations 1, smallest space 0.595 um}
    wm_m3f_at       M3.f   0 PASS {violations 0, smallest space 0.600 um}
    wm_m3f_under    M3.f   1 FAIL {violations 1, smallest space 0.595 um}
    wm_m4f_at       M4.f   0 PASS {violations 0, smallest space 0.600 um}
    wm_m4f_under    M4.f   1 FAIL {violations 1, smallest space 0.595 um}
    wm_m5f_at       M5.f   0 PASS {violations 0, smallest space 0.600 um}
    wm_m5f_under    M5.f   1 FAIL {violations 1, smallest space 0.595 um}
    wm_tm2_at       TM2.bR 0 PASS {violations 0, smallest space 5.000 um}
    wm_tm2_under    TM2.bR 1 FAIL {violations 1, smallest space 4.995 um}
    wm_tm2_narrow   TM2.bR 0 PASS {no wide line}
    wm_tm2_short    TM2.bR 0 PASS {violations 0, no space under 10.000 um}
    wm_two_small_left  M1.e 1 FAIL {violations 2, smallest space 0.200 um}
    wm_two_small_right M1.e 1 FAIL {violations 2, smallest space 0.200 um}
    wm_notch_at     M2.e   0 PASS {violations 0, smallest space 0.240 um}
    wm_notch_under  M2.e   1 FAIL {violations 1, smallest space 0.235 um}
} {
    set name [string map {_ -} [string range $case 3 end]]
    set description "[dict get {
        at {the space at the limit passes}
        under {one grid step under the space fails}
        narrow {a line exactly as wide as the limit is not wide}
        short {a run exactly as long as the limit is not counted}
        two-small-left {of two violations the smaller space is reported}
        two-small-right {of two violations the smaller space is reported in the other order too}
        notch-at {a notch at the limit inside one shape passes}
        notch-under {a notch one grid step under the limit inside one shape fails}
    } [regsub {^m\d[ef]-|^tm2-} $name {}]] ($rule)"
    test wide-$name $description -body [format {
        set run [check wide_metal_check %1$s]
        outcome $run {%2$s space \S+ um beside width > \S+ um, run > \S+ um: (.*)$}
    } $case [string map [list . {\.}] $rule]] -result [list $code $verdict $figure]
}

test wide-no-metal {a layout with no metal passes and says so} -body {
    set run [check wide_metal_check lu_at_limit]
    list {*}[outcome $run] [said $run "no metal on Metal1 to Metal5 or TopMetal2"]
} -result {0 PASS 1}

# Input that no check can judge

foreach {script options} {
    latchup_check {}
    wide_metal_check {}
    ring_check {--tap-pitch 10}
} {
    test $script-missing-file "$script fails on a missing file" -body [format {
        set run [run_check %1$s [file join $cases no_such_file.gds] ring_closed %2$s]
        list {*}[outcome $run] [said $run "does not exist"]
    } $script $options] -result {2 FAIL 1}

    test $script-garbled "$script fails on a file that is no GDS" -body [format {
        set run [run_check %1$s [file join $cases garbled.gds] garbled %2$s]
        list {*}[outcome $run] [said $run "is not a GDS file"]
    } $script $options] -result {2 FAIL 1}

    test $script-truncated "$script fails on a GDS cut short" -body [format {
        set run [run_check %1$s [file join $cases truncated.gds] truncated %2$s]
        list {*}[outcome $run] [said $run "cannot be read"]
    } $script $options] -result {2 FAIL 1}

    test $script-no-cell "$script fails when the top cell is not in the file" -body [format {
        set run [run_check %1$s [file join $cases ring_closed.gds] no_such_cell %2$s]
        list {*}[outcome $run] [said $run "top cell no_such_cell is not in"]
    } $script $options] -result {2 FAIL 1}

    test $script-empty-cell "$script fails on a top cell with no shapes" -body [format {
        set run [check %1$s empty_cell %2$s]
        list {*}[outcome $run] [said $run "has no shapes"]
    } $script $options] -result {2 FAIL 1}
}

file delete -force $cases
cleanupTests
