package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Runs a script by its path from the project root; returns its exit code and
# the last line it printed
proc tool {path args} {
    global root
    set code 0
    if {[catch {exec bash [file join $root $path] {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code [lindex [split [string trim $output] \n] end]]
}

test size-study-bad-key {a size other than w or l stops the study} -body {
    tool studies/size_study.sh test_bad_key pull_up.x=0.6
} -result {2 {size_study: pull_up.x=0.6 is not ROLE.w=VALUE or ROLE.l=VALUE}}

test size-study-bad-role {a device that is not in the dict stops the study} -body {
    tool studies/size_study.sh test_bad_role pull_sideways.w=0.6
} -result {2 {size_study: no device pull_sideways in the dict}}

test lobe-sensitivity-garbled {sizes that ngspice cannot read give no lobes and fail} -body {
    lindex [tool studies/lobe_sensitivity.sh "0.60/0.13 0.15/0.13 0.60/0.13 0.15/0.13 half/0.50"] 0
} -result 1

test lever-cpu-usage {the lever study without its corner stops with its usage} -body {
    lindex [tool studies/lever_cpu.sh test_lever ss -40] 0
} -result 1

test bench-times-unknown {a bench with no runs fails} -body {
    lindex [tool tools/bench_times.sh no_such_bench] 0
} -result 1

# A fake sim folder with a nominal run and two samples
proc fake_runs {root} {
    set base [file join $root build signoff lcsram.sim.fake spec fake]
    file delete -force [file join $root build signoff lcsram.sim.fake]
    foreach {run log post} {
        ss {a = 1.5} {b = 2}
        ss_sample_2 {a = 0.5} {b = 3}
        ss_sample_10 {a = 0.7} {}
    } {
        file mkdir [file join $base $run]
        set channel [open [file join $base $run run.log] w]
        puts $channel "noise line\n$log\nx               =  1"
        close $channel
        if {$post ne ""} {
            set channel [open [file join $base $run post.log] w]
            puts $channel $post
            close $channel
        }
    }
}

proc run_table {args} {
    global root
    set code [catch {exec python3 [file join $root tools run_table.py] --root $root {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    list $code $output
}

test run-table-order {runs are listed nominal first and samples by number, with post figures} -setup {
    fake_runs $root
} -body {
    run_table fake a
} -result {0 {run a
ss 1.5
ss_sample_2 0.5
ss_sample_10 0.7}}

test run-table-missing {a figure missing from a run is printed as missing and fails} -setup {
    fake_runs $root
} -body {
    run_table fake a b
} -result {1 {run a b
ss 1.5 2
ss_sample_2 0.5 3
ss_sample_10 0.7 missing
run_table: 1 figures missing}}

test run-table-no-runs {a bench with no runs fails} -body {
    lindex [run_table no_such_bench a] 0
} -result 1

test recovery-study-no-commit {the study needs a commit} -body {
    tool studies/recovery_study.sh
} -result {2 {usage: studies/recovery_study.sh COMMIT [--samples N] [--step TIME] [--long-step TIME] [--long-from NS] [--cpus LIST]}}

test recovery-study-bad-commit {a name that is not a commit stops the study before its copy is touched} -body {
    tool studies/recovery_study.sh no_such_commit
} -result {2 {recovery_study: no_such_commit is not a commit}}

test recovery-study-one-sample {signoff sim takes no single sample} -body {
    tool studies/recovery_study.sh HEAD --samples 1
} -result {2 {recovery_study: --samples takes 0 or a count of 2 or more, not 1}}

test step-study-no-variant {a study with no variant stops} -body {
    tool studies/step_study.sh test_step wake ss -40 1.08
} -result {2 {step_study: no variant given}}

test step-study-bad-variant {a variant that is not LABEL=SED stops} -body {
    tool studies/step_study.sh test_step wake ss -40 1.08 fine
} -result {2 {step_study: fine is not LABEL=SED}}

test step-study-no-change {a sed expression that leaves the deck as it was stops the study} -body {
    tool studies/step_study.sh test_step wake ss -40 1.08 {same=s/no such text/none/}
} -result {1 {step_study: same leaves the deck as it was}}

test slice-draws-one-sample {a single sample gives no spread and stops the study} -body {
    tool studies/slice_draws.sh test_draws 1
} -result {2 {slice_draws: SAMPLES is a count of 2 or more}}

test mw-study-bad-size {a size that is not W/L stops the study} -body {
    tool studies/mw_study.sh test_mw 0.5x0.5
} -result {2 {mw_study: 0.5x0.5 is not W/L}}

test mw-study-no-size {a study with no size stops} -body {
    tool studies/mw_study.sh test_mw
} -result {2 {mw_study: no size given}}

# One size folder with the five tables; a garbled write table must fail
proc fake_study {root garble} {
    set folder [file join $root build study test_mw_summary 0.50_0.50 tables]
    file delete -force [file join $root build study test_mw_summary]
    file mkdir $folder
    set writes "run write1_standby_ns write1_after_read_ns write1_after_write_ns write_ns\nss 0.9 1.1 1.2 1.2\nss_sample_1 0.9 1.4 1.3 1.4\nss_sample_2 0.9 2.1 1.3 2.1"
    if {$garble} {
        append writes "\nss_sample_3 0.9 1.1"
    }
    foreach {name text} [list write_ss.txt $writes write_sf.txt $writes \
        drv.txt "run retention_v lobe0_270_mv\nfs 0.215 30\nfs_sample_1 0.22 20\nfs_sample_2 0.25 10" \
        wbl_hold.txt "run survive_us kept_dc\nfs 50 1" \
        leak.txt "run ratio_0 ratio_1\ntt 7.05 103.8"] {
        set channel [open [file join $folder $name] w]
        puts $channel $text
        close $channel
    }
}

test mw-summary-line {a size gives its write, retention, lobe sigma and hold figures} -setup {
    fake_study $root 0
} -body {
    set code [catch {exec python3 [file join $root studies mw_summary.py] [file join $root build study test_mw_summary]} output]
    list $code [lindex [split $output \n] end]
} -result {0 {0.50/0.50 |  0.900  1.200  2.100   1 |  0.900  1.200  2.100   1 | 0.215 0.250  30.00  7.07  4.24 |  50.000 1 |   7.05 103.80}}

test mw-summary-garbled {a table line with too few fields fails} -setup {
    fake_study $root 1
} -body {
    catch {exec python3 [file join $root studies mw_summary.py] [file join $root build study test_mw_summary] 2>@1}
} -result 1

test latch-study-bad-pair {a pair that is not MN2_W/MW_W/MW_L stops the study} -body {
    tool studies/latch_study.sh test_latch 0.45/0.70
} -result {2 {latch_study: 0.45/0.70 is not MN2_W/MW_W/MW_L}}

test latch-study-no-pair {a study with no pair stops} -body {
    tool studies/latch_study.sh test_latch
} -result {2 {latch_study: no pair given}}

# One pair folder with the tables of studies/latch_study.sh at two samples.
# Row samples of 2.0 and 2.001 ns sit on and just past the limit, and SNM_ORDER
# lists the two corners' SNM in either order.
proc fake_latch {root snm_order {drop {}}} {
    set folder [file join $root build study test_latch_summary 0.45_0.70_0.30 tables]
    file delete -force [file join $root build study test_latch_summary]
    file mkdir $folder
    set names {write1_standby_ns write1_after_read_ns write1_after_write_ns write0_standby_ns write0_after_read_ns
        write0_after_write_ns write1_mixed_standby_ns write1_mixed_after_read_ns write1_mixed_after_write_ns write_ns}
    lassign $snm_order first second
    foreach {name text} [list \
        source.txt "abc1234 0.45/0.70/0.30" \
        pitch.txt "make_layout: lcsram_bit 0.000 0.000 4.030 3.830 um, magic drc 0" \
        leak.txt "run cell_pw_0_float cell_pw_0_vdd ratio_0 ratio_1\ntt 15.6 133.5 8.54 104.0" \
        snm.txt "run read_snm_mv\n$first\n$second" \
        drv.txt "run retention_v lobe0_270_mv lobe1_270_mv\nfs 0.22 30 50\nfs_sample_1 0.25 20 40\nfs_sample_2 0.23 40 45" \
        write_cell_ss.txt "run write_ns\nss 1.0\nss_sample_1 1.2\nss_sample_2 1.4" \
        write_cell_sf.txt "run write_ns\nsf 0.7\nsf_sample_1 0.8\nsf_sample_2 0.75" \
        write_ss.txt "run [join $names]\nss 1.0 1.3 1.32 0.98 1.16 1.34 1.12 1.41 1.5 1.5" \
        write_sf.txt "run [join $names]\nsf 0.7 0.75 0.75 0.7 0.79 0.8 0.76 0.85 0.87 0.87" \
        row_ss.txt "run write_ns\nss_sample_1 2.0\nss_sample_2 1.5" \
        row_sf.txt "run write_ns\nsf_sample_1 0.9\nsf_sample_2 2.001" \
        read.txt "run write_ns\nss_sample_1 1.1\nss_sample_2 1.7" \
        mixed_read.txt "run write_ns\nss_sample_1 1.9\nss_sample_2 1.3"] {
        if {$name eq $drop} {
            continue
        }
        set channel [open [file join $folder $name] w]
        puts $channel $text
        close $channel
    }
}

proc latch_summary {} {
    global root
    set code [catch {exec python3 [file join $root studies latch_summary.py] \
        [file join $root build study test_latch_summary] 2 2>@1} output]
    list $code [lindex [split $output \n] end]
}

test latch-summary-row {a pair gives its writes, the row's count just past 2.0 ns, retention, lobe sigma, ratio and the least SNM} -setup {
    fake_latch $root {{ff_temp_125_vdd_1.08 362.2} {ss_temp_-40_vdd_1.08 400.0}}
} -body {
    latch_summary
} -result {0 {| 0.45 | 0.70/0.30 | abc1234 | 4.03 x 3.83 | 15.43 | 1.300; 1.100 to 1.700, sigma 0.424, 0 over | 1.410; 1.300 to 1.900, sigma 0.424, 0 over | 2.001, 1 of 4 | 1.400 | 1.500 (write1_mixed_after_write) | 0.220, 0.250 | 30.0, 14.1, 2.1 | 8.54 | 362.2 (ff 125 C) |}}

test latch-summary-snm-order {the least read SNM is picked whichever corner comes first} -setup {
    fake_latch $root {{ss_temp_-40_vdd_1.08 362.1} {ff_temp_125_vdd_1.08 400.0}}
} -body {
    lindex [split [lindex [latch_summary] 1] |] end-1
} -result { 362.1 (ss -40 C) }

test latch-summary-missing {a pair without its row table fails} -setup {
    fake_latch $root {{ff_temp_125_vdd_1.08 362.2} {ss_temp_-40_vdd_1.08 400.0}} row_sf.txt
} -body {
    lindex [latch_summary] 0
} -result 1

test latch-summary-garbled {a table line with too few fields fails} -setup {
    fake_latch $root {{ff_temp_125_vdd_1.08 362.2} {ss_temp_-40_vdd_1.08}}
} -body {
    lindex [latch_summary] 0
} -result 1

test latch-summary-samples {a table with fewer samples than the study ran fails} -setup {
    fake_latch $root {{ff_temp_125_vdd_1.08 362.2} {ss_temp_-40_vdd_1.08 400.0}}
    set channel [open [file join $root build study test_latch_summary 0.45_0.70_0.30 tables read.txt] w]
    puts $channel "run write_ns\nss_sample_1 1.1"
    close $channel
} -body {
    lindex [latch_summary] 0
} -result 1

# tools/compare_reports.py on a configuration of six rows, one of each kind,
# and two reports written here. Each report is a list of row value where;
# a row left out of the list is missing from that report, and a value of
# "none" is a row with no figure.
set compare_config {
[[spec]]
name = "t"
figure = "b.t_ns"
unit = "ns"
[[spec]]
name = "v"
figure = "b.v_v"
unit = "V"
[[spec]]
name = "m"
figure = "b.m_mv"
unit = "mV"
[[spec]]
name = "p"
figure = "b.p_pw"
unit = "pW"
[[spec]]
name = "r"
figure = "b.leak_ratio"
[[spec]]
name = "c"
figure = "b.errors"
}

proc fake_report {path rows} {
    set figures {}
    set items {}
    foreach {name value where} $rows {
        lappend items "{\"name\": \"$name\", \"status\": \"pass\", \"text\": \"$value (at most 9) at $where; 2 values\"}"
        if {$value ne "none"} {
            lappend figures "\"spec.$name\": {\"value\": $value, \"recorded\": false, \"scale\": null}"
        }
    }
    set channel [open $path w]
    puts $channel "{\"checks\": {\"spec\": {\"figures\": {[join $figures ,]}, \"items\": \[[join $items ,]\], \"notes\": \[\]}}}"
    close $channel
}

# the default rows of both reports, each at tt
set compare_rows {t 1.0 tt v 1.192 tt m 79.89 tt p 100 tt r 8.481 tt c 0 tt}

# Runs the comparison with BEFORE and AFTER as row lists, or as a file's text
# where one starts with "text:"; returns the exit code and the verdict of each
# row named in SHOW, or the last line printed
proc compare {before after {show {}}} {
    global root compare_config
    set work [file join [temporaryDirectory] compare]
    file delete -force $work
    file mkdir [file join $work signoff]
    set channel [open [file join $work signoff c.toml] w]
    puts $channel $compare_config
    close $channel
    foreach {side rows} [list before $before after $after] {
        if {[string match text:* $rows]} {
            set channel [open [file join $work $side.json] w]
            puts $channel [string range $rows 5 end]
            close $channel
        } elseif {$rows ne "absent"} {
            fake_report [file join $work $side.json] $rows
        }
    }
    set code 0
    if {[catch {exec python3 [file join $root tools compare_reports.py] [file join $work before.json] \
            [file join $work after.json] --config [file join $work signoff c.toml] 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    file delete -force $work
    if {$show eq ""} {
        return [list $code [lindex [split $output \n] end]]
    }
    set verdicts {}
    foreach name $show {
        regexp -line "^\\| `$name` \\|.*\\| (\[^|\]*) \\|$" $output -> verdict
        lappend verdicts [string trim $verdict]
    }
    list $code $verdicts
}

proc with {rows name value} {
    set index [expr {[lsearch -exact $rows $name] + 1}]
    lreplace $rows $index $index $value
}

test compare-same {equal reports agree in every row} -body {
    compare $compare_rows $compare_rows
} -result {0 {compare_reports: 6 rows agree, 0 do not, 0 have no figure in either}}

# 1 % of 1.0 ns is 10 ps, over the 5 ps floor
test compare-time-percent {a time 9.9 ps slower agrees and 10.1 ps slower or faster does not} -body {
    list [compare $compare_rows [with $compare_rows t 1.0099] t] [compare $compare_rows [with $compare_rows t 1.0101] t] \
        [compare $compare_rows [with $compare_rows t 0.9899] t]
} -result {{0 {{yes (time)}}} {1 {{no (time)}}} {1 {{no (time)}}}}

# 1 % of 0.3 ns is 3 ps, under the 5 ps floor
test compare-time-floor {a time of 0.3 ns 4.9 ps slower agrees and 5.1 ps slower or faster does not} -body {
    set base [with $compare_rows t 0.3]
    list [compare $base [with $base t 0.3049] t] [compare $base [with $base t 0.3051] t] [compare $base [with $base t 0.2949] t]
} -result {{0 {{yes (time)}}} {1 {{no (time)}}} {1 {{no (time)}}}}

test compare-volts {1.9 mV off agrees and 2.1 mV off, either way, does not, in V and in mV} -body {
    list [compare $compare_rows [with $compare_rows v 1.1939] v] [compare $compare_rows [with $compare_rows v 1.1941] v] \
        [compare $compare_rows [with $compare_rows v 1.1899] v] [compare $compare_rows [with $compare_rows m 81.78] m] \
        [compare $compare_rows [with $compare_rows m 77.78] m]
} -result {{0 {{yes (voltage)}}} {1 {{no (voltage)}}} {1 {{no (voltage)}}} {0 {{yes (voltage)}}} {1 {{no (voltage)}}}}

test compare-power {0.99 % more power agrees and 1.01 % more or less does not} -body {
    list [compare $compare_rows [with $compare_rows p 100.99] p] [compare $compare_rows [with $compare_rows p 101.01] p] \
        [compare $compare_rows [with $compare_rows p 98.99] p]
} -result {{0 {{yes (power)}}} {1 {{no (power)}}} {1 {{no (power)}}}}

test compare-ratio {a ratio 0.99 % up agrees and 1.01 % down does not} -body {
    list [compare $compare_rows [with $compare_rows r 8.565] r] [compare $compare_rows [with $compare_rows r 8.395] r]
} -result {{0 {{yes (ratio)}}} {1 {{no (ratio)}}}}

test compare-count {a count of 1 against 0 does not agree, in both orders} -body {
    list [compare $compare_rows [with $compare_rows c 1] c] [compare [with $compare_rows c 1] $compare_rows c]
} -result {{1 {{no (count)}}} {1 {{no (count)}}}}

test compare-missing-before {a row missing from the earlier report fails} -body {
    compare [lrange $compare_rows 0 end-3] $compare_rows c
} -result {1 {{no: missing from the report before}}}

test compare-missing-after {a row missing from the later report fails} -body {
    compare $compare_rows [lrange $compare_rows 3 end] t
} -result {1 {{no: missing from the report after}}}

test compare-one-figure {a figure in one report and not in the other fails} -body {
    compare $compare_rows [with $compare_rows p none] p
} -result {1 {{no: a figure in one report only}}}

test compare-no-figure {a row with no figure in either report is printed as such and fails nothing} -body {
    set rows [with $compare_rows p none]
    compare $rows $rows
} -result {0 {compare_reports: 5 rows agree, 0 do not, 1 have no figure in either}}

test compare-not-json {a report that is not JSON cannot be read} -body {
    lindex [compare $compare_rows "text:checks = spec"] 0
} -result 2

test compare-no-spec {a report without a spec check cannot be read} -body {
    compare $compare_rows "text:{\"checks\": {\"drc\": {}}}"
} -match glob -result {2 {compare_reports: *after.json: no spec check with figures and items*}}

test compare-garbled-value {a figure that is not a number cannot be read} -body {
    compare "text:{\"checks\": {\"spec\": {\"figures\": {\"spec.t\": {\"value\": \"1.0 ns\"}}, \"items\": \[\]}}}" $compare_rows
} -match glob -result {2 {compare_reports: *before.json: spec.t = '1.0 ns' is not a number}}

test compare-no-file {a missing report cannot be read} -body {
    lindex [compare $compare_rows absent] 0
} -result 2

test compare-where {the place of each worst figure is printed from the row's text} -body {
    set code [catch {exec python3 -c "import sys; sys.path.insert(0, '[file join $root tools]'); import compare_reports as c; print(c.where('2.12 ns (at most 2) at ss temp=-40 sample 30; 80 values'))"} output]
    list $code $output
} -result {0 {ss temp=-40 sample 30}}

# tools/run_times.py on run folders whose deck and log times are set here
proc run_times {runs} {
    global root
    set spec [file join [temporaryDirectory] run_times spec]
    file delete -force [file join [temporaryDirectory] run_times]
    foreach {run deck log} $runs {
        file mkdir [file join $spec $run]
        foreach {name time} [list run.sp $deck run.log $log] {
            if {$time ne "none"} {
                close [open [file join $spec $run $name] w]
                file mtime [file join $spec $run $name] $time
            }
        }
    }
    set code [catch {exec python3 [file join $root tools run_times.py] $spec 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    file delete -force [file join [temporaryDirectory] run_times]
    list $code $output
}

test run-times {each bench's runs add up, the longest bench first} -body {
    run_times {a/tt 1000 1010 a/ss 1000 1030 b/tt 1000 1050}
} -result {0 {| Bench | Runs | Total (s) | Per run (s) |
|---|---|---|---|
| `b` | 1 | 50 | 50.0 |
| `a` | 2 | 40 | 20.0 |
| all | 3 | 90 | |}}

test run-times-no-log {a run without its log fails} -body {
    run_times {a/tt 1000 1010 a/ss 1000 none}
} -result {1 {run_times: a/ss: no run.sp or no run.log}}

test run-times-log-first {a log older than its deck fails} -body {
    run_times {a/tt 1000 990}
} -result {1 {run_times: a/tt: run.log is older than run.sp}}

test run-times-no-folder {a spec folder that does not exist fails} -body {
    lindex [run_times {}] 0
} -result 1

# tools/compare_runs.py on two spec folders written here: RUNS is a list of
# side (before or after), run folder and the text of its run.log
proc compare_runs {runs} {
    global root
    set work [file join [temporaryDirectory] compare_runs]
    file delete -force $work
    file mkdir [file join $work before] [file join $work after]
    foreach {side run text} $runs {
        file mkdir [file join $work $side $run]
        if {$text ne "none"} {
            set channel [open [file join $work $side $run run.log] w]
            puts $channel $text
            close $channel
        }
    }
    set code 0
    if {[catch {exec python3 [file join $root tools compare_runs.py] [file join $work before] [file join $work after] 2>@1} \
            output options]} {
        lassign [dict get $options -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    file delete -force $work
    list $code [split $output \n]
}

# one run of bench b at tt on each side, the figure NAME at BEFORE and AFTER
proc one_figure {name before after} {
    lindex [compare_runs [list before b/tt "$name = $before" after b/tt "$name = $after"]] 0
}

test compare-runs-time {a time 9.9 ps off 1 ns is inside and 10.1 ps off, either way, is not} -body {
    list [one_figure a_ns 1.0 1.0099] [one_figure a_ns 1.0 1.0101] [one_figure a_ns 1.0 0.9899] \
        [one_figure a_ns 0.3 0.3049] [one_figure a_ns 0.3 0.2949]
} -result {0 1 1 0 1}

test compare-runs-volts {1.9 mV off is inside and 2.1 mV off is not, in V and in mV} -body {
    list [one_figure a_v 1.0 1.0019] [one_figure a_v 1.0 0.9979] [one_figure a_mv 80 81.9] [one_figure a_mv 80 82.1]
} -result {0 1 0 1}

test compare-runs-power {0.99 % more power or energy is inside and 1.01 % less is not} -body {
    list [one_figure a_pw 100 100.99] [one_figure a_pw 100 98.99] [one_figure a_fj 300 302.9] [one_figure a_fj 300 296.9] \
        [one_figure a_ratio 8.0 8.079] [one_figure a_ratio 8.0 7.919]
} -result {0 1 0 1 0 1}

test compare-runs-count {one more error is outside, in both orders} -body {
    list [one_figure errors 0 1] [one_figure errors 1 0] [one_figure lost1_reads16 0 0]
} -result {1 1 0}

test compare-runs-no-kind {a figure of no stated kind is not compared} -body {
    compare_runs {before b/tt "n1_at = 1e-9" after b/tt "n1_at = 2e-9"}
} -result {0 {{compare_runs: 0 figures compared, 0 outside, 0 on one side only, 1 of no stated kind}}}

test compare-runs-largest-later {the larger change, in the later run folder, is the one printed} -body {
    lindex [compare_runs {before b/ss "a_ns = 1.0" before b/tt "a_ns = 1.0" after b/ss "a_ns = 1.1" after b/tt "a_ns = 1.2"}] 1 0
} -result {b a_ns (time): 2 runs outside, largest b/tt: 1 -> 1.2, +0.2 (+20.00 %)}

test compare-runs-largest-earlier {the larger change, in the earlier run folder, is the one printed} -body {
    lindex [compare_runs {before b/ss "a_ns = 1.0" before b/tt "a_ns = 1.0" after b/ss "a_ns = 1.2" after b/tt "a_ns = 1.1"}] 1 0
} -result {b a_ns (time): 2 runs outside, largest b/ss: 1 -> 1.2, +0.2 (+20.00 %)}

test compare-runs-one-side {a run and a figure found on one side only fail} -body {
    compare_runs {before b/tt "a_ns = 1.0" after b/tt "a_ns = 1.0\nb_ns = 2" after b/ss "a_ns = 1"}
} -result {1 {{b (run): only in the later run, 1 runs} {b b_ns: only in the later run, 1 runs} {compare_runs: 1 figures compared, 0 outside, 2 on one side only, 0 of no stated kind}}}

test compare-runs-no-log {a run folder without its log cannot be read} -body {
    lindex [compare_runs {before b/tt none after b/tt "a_ns = 1"}] 0
} -result 2

test compare-runs-no-folder {a spec folder with no run cannot be read} -body {
    lindex [compare_runs {}] 0
} -result 2

# tools/floorplan.py on a GDS of one cell written here, which holds an Activ
# box when ACTIV is set and only its boundary otherwise; returns the exit code,
# the last line printed and whether a picture was left
proc floorplan {gds cell {activ 1}} {
    global root
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    set work [file join [temporaryDirectory] floorplan]
    file delete -force $work
    file mkdir $work
    set layer [expr {$activ ? "1, 0" : "189, 4"}]
    exec $python -c "import klayout.db as db
layout = db.Layout()
layout.create_cell('tiny').shapes(layout.layer($layer)).insert(db.Box(0, 0, 1000, 1000))
layout.write('[file join $work tiny.gds]')"

    set picture [file join $work tiny.png]
    set code 0
    if {[catch {exec $python [file join $root tools floorplan.py] [file join $work $gds] $cell $picture 2>@1} \
            output options]} {
        lassign [dict get $options -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set left [file exists $picture]
    file delete -force $work
    list $code [lindex [split [string trim $output] \n] end] $left
}

test floorplan-no-gds {a GDS file that does not exist stops the picture} -body {
    floorplan no_such_block.gds tiny
} -match glob -result {1 {floorplan: */floorplan/no_such_block.gds does not exist} 0}

test floorplan-wrong-top {a top cell that is not in the GDS stops the picture} -body {
    floorplan tiny.gds lcsram16x16
} -match glob -result {1 {floorplan: top cell lcsram16x16 is not in */floorplan/tiny.gds (top cells: tiny)} 0}

test floorplan-no-layers {a top cell with none of the drawn layers stops the picture} -body {
    floorplan tiny.gds tiny 0
} -match glob -result {1 {floorplan: top cell tiny in */floorplan/tiny.gds has no shapes on NWell Activ *} 0}

test floorplan-drawn {a cell with an Activ box gives a picture} -body {
    floorplan tiny.gds tiny
} -match glob -result {0 {floorplan: */floorplan/tiny.png, 1600 x * pixels} 1}

# tools/on_block.tcl on a run folder written here: DECK as its run.sp and a
# block of 256 resistor pairs whose nodes carry the extracted cells' names.
# Returns the exit code, the figure or error line printed, the added .ic
# lines and the Xdut line of the block's deck.
proc on_block {deck {netlist block.spice}} {
    global root
    set work [file join [temporaryDirectory] on_block]
    file delete -force $work
    file mkdir $work
    set lines {".subckt lcsram16x16 A B"}
    for {set row 0} {$row < 16} {incr row} {
        for {set column 0} {$column < 16} {incr column} {
            lappend lines "R${row}_${column}a xbit_r${row}_c${column}_n1 B 1k" "R${row}_${column}b xbit_r${row}_c${column}_n2 B 1k"
        }
    }
    lappend lines "Rab A B 1k" ".ends"
    set channel [open [file join $work block.spice] w]
    puts $channel [join $lines \n]
    close $channel
    set channel [open [file join $work run.sp] w]
    puts $channel $deck
    close $channel

    set code 0
    if {[catch {exec tclsh [file join $root tools on_block.tcl] $work [file join $work $netlist] 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set added 0
    set instance ""
    if {[file exists [file join $work block.sp]]} {
        set channel [open [file join $work block.sp]]
        foreach line [split [read $channel] \n] {
            if {[regexp {^\.ic v\(xdut\.xbit_r\d+_c\d+_n1\)=0 } $line]} {
                incr added
            }
            if {[string match "Xdut *" $line]} {
                set instance $line
            }
        }
        close $channel
    }
    file delete -force $work
    set shown [lsearch -inline -regexp [split $output \n] {^(level = |on_block: )}]
    list $code $shown $added $instance
}

set slice_deck {* fake run
.param vcc=0.3
.include cells.spice
Vin A 0 1
Xdut A 0 lcsram16x16_cross
.ic v(xdut.xbit_r15_c0_n1)={vcc} v(xdut.xbit_r15_c0_n2)=0
.ic v(xdut.xbit_r3_c15_n1)={vcc} v(xdut.xbit_r3_c15_n2)=0
.control
tran 1n 2n
let level = v(xdut.xbit_r0_c0_n2)[0]
echo "level = $&level"
.endc
.end}

test on-block-deck {the slice's deck runs on the block, with the 254 cells that it does not set storing 0} -body {
    on_block $slice_deck
} -result {0 {level = 0.3} 254 {Xdut A 0 lcsram16x16}}

test on-block-full-slice {the deck of the slice with every WWL driver whole runs on the block too} -body {
    lrange [on_block [string map {lcsram16x16_cross lcsram16x16_cross_full} $slice_deck]] 2 3
} -result {254 {Xdut A 0 lcsram16x16}}

test on-block-no-netlist {a block netlist that does not exist stops the run} -body {
    lrange [on_block $slice_deck no_such_block.spice] 0 1
} -match glob -result {1 {on_block: no block netlist */no_such_block.spice}}

test on-block-no-include {a deck without its cells include stops the run} -body {
    lrange [on_block [string map {".include cells.spice" ""} $slice_deck]] 0 1
} -result {1 {on_block: the run's deck has 0 lines .include cells.spice, not one}}

test on-block-other-cell {a deck whose Xdut is not a cross slice stops the run} -body {
    lrange [on_block [string map {lcsram16x16_cross lcsram_bit} $slice_deck]] 0 1
} -result {1 {on_block: the Xdut line does not end in the instance of a cross slice}}

test on-block-no-cell-set {a deck that sets no cell of the extracted slice stops the run} -body {
    lrange [on_block [regsub -all -line {^\.ic .*$} $slice_deck ""]] 0 1
} -result {1 {on_block: the run's deck sets no cell of the extracted slice}}

# tools/block_pattern.tcl with ARGS into a scratch file; returns its exit
# code, the .ic lines and the state sources that it wrote
proc block_pattern {args} {
    global root
    set output [file join [temporaryDirectory] block_pattern.sp]
    file delete -force $output
    set code 0
    if {[catch {exec tclsh [file join $root tools block_pattern.tcl] {*}$args $output 2>@1} message options]} {
        lassign [dict get $options -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : -1}]
    }
    set ic 0
    set states 0
    if {[file exists $output]} {
        set channel [open $output]
        set ic [regexp -all -line {^\.ic v\(xdut\.xbit_r\d+_c\d+\.n1\)=\{vcc \* stored\(\d+, \d+\)\}} [read $channel]]
        seek $channel 0
        set states [regexp -all -line {^Bstate_r\d+_c\d+ state_r\d+_c\d+ 0 V=} [read $channel]]
        close $channel
        file delete $output
    }
    list $code $ic $states
}

test block-pattern-lines {two rows of three columns give six .ic lines and six state sources} -body {
    block_pattern 2 3
} -result {0 6 6}

test block-pattern-garbled {a row count that is not a whole number writes nothing} -body {
    block_pattern two 3
} -result {2 0 0}

test block-pattern-usage {a missing column count writes nothing} -body {
    block_pattern 2
} -result {2 0 0}

file delete -force [file join $root build study test_mw_summary]
file delete -force [file join $root build signoff lcsram.sim.fake]
file delete -force [file join $root build study test_bad_key] [file join $root build study test_bad_role]
cleanupTests
