package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python /opt/eda/bin/python3
if {[info exists ::env(PYTHON_EXE)]} {
    set python $::env(PYTHON_EXE)
}

# Evaluates a Python expression with tools/mc_report.py imported as report
proc report {expression} {
    global root python
    set script "import sys; sys.path.insert(0, '[file join $root tools]'); import mc_report as report; print($expression)"
    if {[catch {exec $python -c $script 2>@1} output]} {
        regsub {\n?child process exited abnormally$} $output {} output
        return "error: [lindex [split [string trim $output] \n] end]"
    }
    return $output
}

# A run folder with SAMPLES, each a list of figure lines
proc runs {name samples} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    set number 0
    foreach lines $samples {
        incr number
        file mkdir [file join $folder fs_sample_$number]
        set channel [open [file join $folder fs_sample_$number run.log] w]
        puts $channel [join $lines \n]
        close $channel
    }
    return $folder
}

test mc-worst-retention-last {the greatest retention voltage is the worst, last in the list} -body {
    report {report.worst('retention_v', [0.25, 0.26, 0.28])}
} -result 2

test mc-worst-retention-first {the greatest retention voltage is the worst, first in the list} -body {
    report {report.worst('retention_v', [0.28, 0.26, 0.25])}
} -result 0

test mc-worst-margin-last {the smallest margin is the worst, last in the list} -body {
    report {report.worst('read_snm_mv', [420.0, 400.0, 380.0])}
} -result 2

test mc-worst-margin-first {the smallest margin is the worst, first in the list} -body {
    report {report.worst('lobe0_270_mv', [3.0, 9.0, 12.0])}
} -result 0

test mc-statistics {mean 2 and sample sigma 1 for 1, 2 and 3} -body {
    report {[round(value, 6) for value in (report.statistics('read_snm_mv', [1.0, 2.0, 3.0])['mean'], report.statistics('read_snm_mv', [1.0, 2.0, 3.0])['sigma'])]}
} -result {[2.0, 1.0]}

test mc-outside-retention {0.275 V is past the 0.27 V limit and 0.27 V is not} -body {
    report {report.outside('retention_v', [0.27, 0.275])}
} -result {1 (at most 0.27)}

test mc-outside-margin {249 mV is past the 250 mV limit and 250 mV is not} -body {
    report {report.outside('read_snm_mv', [250.0, 249.0])}
} -result {1 (at least 250)}

test mc-read-samples {every sample's figures are read} -body {
    set folder [runs good {{"retention_v = 0.25" "lobe0_270_mv = 10" "lobe1_270_mv = 20"} {"retention_v = 0.26" "lobe0_270_mv = 8" "lobe1_270_mv = 30"}}]
    report "sorted((number, figures\['retention_v'\]) for number, figures in report.read_samples(__import__('pathlib').Path('$folder'), 'fs', 'drv').items())"
} -result {[(1, 0.25), (2, 0.26)]}

test mc-missing-figure {a sample without one of the figures fails} -body {
    set folder [runs short {{"retention_v = 0.25" "lobe0_270_mv = 10"}}]
    report "report.read_samples(__import__('pathlib').Path('$folder'), 'fs', 'drv')"
} -match glob -result {error: *has no lobe1_270_mv}

test mc-missing-log {a sample without its run log fails} -body {
    set folder [runs nolog {{"retention_v = 0.25"}}]
    file delete [file join $folder fs_sample_1 run.log]
    report "report.read_samples(__import__('pathlib').Path('$folder'), 'fs', 'drv')"
} -match glob -result {error: *run.log is missing}

test mc-garbled-figure {a figure that is no number fails} -body {
    set folder [runs garbled {{"retention_v = 0.25" "lobe0_270_mv = ten" "lobe1_270_mv = 20"}}]
    report "report.read_samples(__import__('pathlib').Path('$folder'), 'fs', 'drv')"
} -match glob -result {error: *lobe0_270_mv = ten is not a number}

test mc-no-samples {a corner with no sample fails} -body {
    set folder [runs none {}]
    file mkdir $folder
    report "report.read_samples(__import__('pathlib').Path('$folder'), 'fs', 'drv')"
} -match glob -result {error: *no mismatch sample of fs*}

foreach name {good short nolog garbled none} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests
