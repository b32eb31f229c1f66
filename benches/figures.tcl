# Figures of a bench run, read back from its log by the post scripts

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
    # Tcl takes nan and inf for doubles, and ngspice prints them for a failed measure
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$name = $value is not a number"
    }
    return $value
}

# the named figure that beats every other one by COMPARE (> or <)
proc pick {figures names compare} {
    if {[llength $names] == 0} {
        error "no figure to pick from"
    }
    set worst {}
    foreach name $names {
        set value [figure $figures $name]
        if {$worst eq "" || [expr "\$value $compare \$worst"]} {
            set worst $value
        }
    }
    return $worst
}

# greatest of the named figures, such as the slowest write
proc greatest {figures names} {
    return [pick $figures $names >]
}

# least of the named figures, such as the smaller standby ratio
proc least {figures names} {
    return [pick $figures $names <]
}

# the log of the run: the one argument, or run.log in SIGNOFF_DIR
proc run_log {script argv} {
    if {[llength $argv] == 1} {
        return [lindex $argv 0]
    }
    if {[llength $argv] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        return [file join $::env(SIGNOFF_DIR) run.log]
    }
    puts stderr "usage: $script ?LOG? (or SIGNOFF_DIR set)"
    exit 2
}

# prints the lines that PICK makes of the log's figures; any error fails
proc post {script argv pick} {
    set log [run_log $script $argv]
    if {[catch {
        set channel [open $log]
        set text [read $channel]
        close $channel
        puts [join [$pick [log_figures $text]] \n]
    } message]} {
        puts stderr "[file rootname $script]: $message"
        exit 1
    }
}
