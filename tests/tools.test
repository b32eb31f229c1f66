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

file delete -force [file join $root build study test_mw_summary]
file delete -force [file join $root build signoff lcsram.sim.fake]
file delete -force [file join $root build study test_bad_key] [file join $root build study test_bad_role]
cleanupTests
