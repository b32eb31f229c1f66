#!/usr/bin/env tclsh
# Worst figures of the write_cell bench, from what its run printed

set write_figures {
    write1_standby_ns write1_after_read_ns write1_after_write_ns
    write0_standby_ns write0_after_read_ns write0_after_write_ns
}
set high_figures {
    write0_standby_n1_high_v write0_after_read_n1_high_v write0_after_write_n1_high_v
}

# "name = value" lines of a log, as a dict; a name printed twice is an error
proc log_figures {text} {
    set figures [dict create]
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        if {[dict exists $figures $name]} {
            error "$name is printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        error "$name = $value is not a number"
    }
    return $value
}

# greatest of the named figures, such as the slowest write
proc greatest {figures names} {
    if {[llength $names] == 0} {
        error "no figure to pick from"
    }
    set worst {}
    foreach name $names {
        set value [figure $figures $name]
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    return $worst
}

proc worst_lines {figures} {
    global write_figures high_figures
    set slowest [greatest $figures $write_figures]
    set margin [expr {1000 * ([figure $figures trip_n1_v] - [greatest $figures $high_figures])}]
    return [list "write_ns = $slowest" [format "write0_margin_mv = %.4g" $margin]]
}

if {[info script] eq $argv0} {
    if {[llength $argv] == 1} {
        set log [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set log [file join $env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "usage: write_worst.tcl ?LOG? (or SIGNOFF_DIR set)"
        exit 2
    }
    if {[catch {
        set channel [open $log]
        set text [read $channel]
        close $channel
        puts [join [worst_lines [log_figures $text]] \n]
    } message]} {
        puts stderr "write_worst: $message"
        exit 1
    }
}
