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

test netlist-devices {the bit cell has its six devices at the dict's sizes} -body {
    lassign [netlist [file join $root blocks lcsram16x16.tcl] lcsram_bit] failed text
    lmap line [split $text \n] {
        if {![string match X* $line]} continue
        lrange $line 0 7
    }
} -result {{XMP1 N1 N2 RWL VDD sg13_lv_pmos w=1.200u l=0.130u} {XMN1 N1 N2 VSS VSS sg13_lv_nmos w=0.300u l=0.130u} {XMP2 N2 N1 RWL VDD sg13_lv_pmos w=1.200u l=0.130u} {XMN2 N2 N1 VSS VSS sg13_lv_nmos w=0.300u l=0.130u} {XMW WBL WWL N1 VSS sg13_lv_nmos w=0.500u l=0.500u} {XMR RBL N1 VCC VSS sg13_lv_nmos w=0.600u l=0.130u}}

test netlist-no-multiplier {no m= on any line} -body {
    lassign [netlist [file join $root blocks lcsram16x16.tcl] lcsram_bit] failed text
    regexp {\mm=} $text
} -result 0

test netlist-committed {the committed netlist is the netlister's output} -body {
    lassign [netlist [file join $root blocks lcsram16x16.tcl] lcsram_bit] failed text
    set channel [open [file join $root netlist lcsram_bit.spice]]
    set committed [read $channel]
    close $channel
    expr {$committed eq $text}
} -result 1

test netlist-bad-dict {a bad dict writes no netlist} -body {
    lassign [netlist [file join $root tests cases block_narrow_read.tcl] lcsram_bit] failed text message
    list $failed $text [string match "*devices.read.w = 0.145 is under the 0.15 um minimum*" $message]
} -result {1 {} 1}

test netlist-unknown-cell {a cell the netlister does not know fails} -body {
    lassign [netlist [file join $root blocks lcsram16x16.tcl] no_such_cell] failed text
    list $failed $text
} -result {1 {}}

cleanupTests
