package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set netlister [file join $root netlist netlister.tcl]

proc netlist {block cell} {
    global netlister
    set output [file join [temporaryDirectory] $cell.spice]
    file delete -force $output
    set failed [catch {exec tclsh $netlister $block $cell $output 2>@1} message]
    set text ""
    if {[file exists $output]} {
        set channel [open $output]
        set text [read $channel]
        close $channel
    }
    return [list $failed $text $message]
}

# The committed block file with MN1's source set
proc block_with_source {mn1_source} {
    global root
    set channel [open [file join $root blocks lcsram16x16.tcl]]
    set text [read $channel]
    close $channel
    regsub {mn1_source \S+} $text "mn1_source $mn1_source" text
    set path [file join [temporaryDirectory] block_$mn1_source.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc devices {text} {
    lmap line [split $text \n] {
        if {![string match X* $line]} continue
        lrange $line 0 7
    }
}

test netlist-devices {the bit cell has its six devices at the dict's sizes} -body {
    lassign [netlist [block_with_source VSS] lcsram_bit] failed text
    devices $text
} -result {{XMP1 N1 N2 RWL VDD sg13_lv_pmos w=1.500u l=0.130u} {XMN1 N1 N2 VSS VSS sg13_lv_nmos w=0.300u l=0.130u} {XMP2 N2 N1 RWL VDD sg13_lv_pmos w=1.500u l=0.130u} {XMN2 N2 N1 VSS VSS sg13_lv_nmos w=0.450u l=0.130u} {XMW WBL WWL N1 VSS sg13_lv_nmos w=0.700u l=0.300u} {XMR RBL N1 VCC VSS sg13_lv_nmos w=0.600u l=0.130u}}

test netlist-mn1-source {only MN1's source follows mn1_source, and the second cell takes the other} -body {
    set result {}
    set others {}
    foreach source {VSS WWL} {
        foreach cell {lcsram_bit lcsram_bit_alt} {
            lassign [netlist [block_with_source $source] $cell] failed text
            set lines [devices $text]
            lappend result $cell [lrange [lsearch -inline -index 0 $lines XMN1] 1 4]
            lappend others [lsearch -all -inline -not -index 0 $lines XMN1]
        }
    }
    list $result [llength [lsort -unique $others]]
} -result {{lcsram_bit {N1 N2 VSS VSS} lcsram_bit_alt {N1 N2 WWL VSS} lcsram_bit {N1 N2 WWL VSS} lcsram_bit_alt {N1 N2 VSS VSS}} 1}

test netlist-alt-header {the second cell is its own subcircuit with the bit cell's ports} -body {
    lassign [netlist [file join $root blocks lcsram16x16.tcl] lcsram_bit_alt] failed text
    regexp -all -inline -line {^\.(?:subckt|ends) .*$} $text
} -result {{.subckt lcsram_bit_alt WBL WWL RBL RWL VCC VDD VSS} {.ends lcsram_bit_alt}}

test netlist-no-multiplier {no m= on any line} -body {
    lassign [netlist [file join $root blocks lcsram16x16.tcl] lcsram_bit] failed text
    regexp {\mm=} $text
} -result 0

test netlist-committed {the committed netlists are the netlister's output} -body {
    lmap cell {lcsram_bit lcsram_bit_alt lcsram_array16x16} {
        lassign [netlist [file join $root blocks lcsram16x16.tcl] $cell] failed text
        set channel [open [file join $root netlist $cell.spice]]
        set committed [read $channel]
        close $channel
        expr {$committed eq $text}
    }
} -result {1 1 1}

test netlist-bad-dict {a bad dict writes no netlist} -body {
    lassign [netlist [file join $root tests cases block_narrow_read.tcl] lcsram_bit] failed text message
    list $failed $text [string match "*devices.read.w = 0.145 is under the 0.15 um minimum*" $message]
} -result {1 {} 1}

test netlist-unknown-cell {a cell the netlister does not know fails} -body {
    lassign [netlist [file join $root blocks lcsram16x16.tcl] no_such_cell] failed text
    list $failed $text
} -result {1 {}}

file delete -force {*}[glob -nocomplain -directory [temporaryDirectory] block_*.tcl *.spice]
cleanupTests
