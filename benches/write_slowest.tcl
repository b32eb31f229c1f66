#!/usr/bin/env tclsh
# Slowest write of the write_cell bench, from the figures that its run printed

set write_figures {
    write1_standby_ns write1_after_read_ns write1_after_write_ns
    write0_standby_ns write0_after_read_ns write0_after_write_ns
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

proc slowest {figures names} {
    if {[llength $names] == 0} {
        error "no figure to pick from"
    }
    set worst {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no figure $name"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value]} {
            error "$name = $value is not a number"
        }
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    return $worst
}

if {[info script] eq $argv0} {
    if {[llength $argv] == 1} {
        set log [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set log [file join $env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "usage: write_slowest.tcl ?LOG? (or SIGNOFF_DIR set)"
        exit 2
    }
    if {[catch {
        set channel [open $log]
        set text [read $channel]
        close $channel
        puts "write_ns = [slowest [log_figures $text] $write_figures]"
    } message]} {
        puts stderr "write_slowest: $message"
        exit 1
    }
}
