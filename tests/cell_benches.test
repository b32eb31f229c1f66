package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python /opt/eda/bin/python3
if {[info exists ::env(PYTHON_EXE)]} {
    set python $::env(PYTHON_EXE)
}

# Runs BENCH with signoff sim on the extracted cell at CORNER, no mismatch;
# returns the figures of the one run as a dict
proc sim {bench corner args} {
    global root
    set here [pwd]
    cd $root
    # a missed row ends signoff sim with exit 1; the run's figures still count
    catch {exec signoff sim signoff/lcsram.toml $bench --corner $corner --samples 0 {*}$args 2>@1} output
    cd $here
    set lines [regexp -all -inline -line "^$bench $corner \[^:\]*: .*$" $output]
    if {[llength $lines] != 1} {
        return -code error "signoff sim $bench: [llength $lines] runs printed\n$output"
    }
    set figures [dict create]
    foreach {all name value} [regexp -all -inline {(\w+)=([-+.0-9eE]+)} [lindex $lines 0]] {
        dict set figures $name $value
    }
    return $figures
}

# The one run folder of BENCH under signoff sim
proc run_folder {bench} {
    global root
    set folders [glob -nocomplain -type d [file join $root build signoff lcsram.sim.$bench spec $bench *]]
    if {[llength $folders] != 1} {
        return -code error "$bench: [llength $folders] run folders"
    }
    return [lindex $folders 0]
}

# The extracted netlist of CELL from signoff extract
proc extracted {cell} {
    global root
    set here [pwd]
    cd $root
    set failed [catch {exec signoff extract signoff/lcsram.toml $cell 2>@1} log]
    cd $here
    set netlist [file join $root build extracted $cell.spice]
    if {$failed || ![file readable $netlist]} {
        return -code error "signoff extract gave no $cell\n$log"
    }
    return $netlist
}

# Margin in mV that tools/snm_square.py finds in a VTC table
proc square_margin {table} {
    global root python
    set output [exec $python [file join $root tools snm_square.py] $table 2>@1]
    if {![regexp -line {^snm_mv = (\S+)$} $output -> margin]} {
        return -code error "snm_square: no margin in\n$output"
    }
    return $margin
}

test snm-square-agrees {the rotated-axis margins of the snm bench and the brute-force squares agree within 5 % at tt} -body {
    set figures [sim snm tt --at temp=27]
    set folder [run_folder snm]
    set result [list]
    foreach {figure table} {read_snm_mv read_vtc.txt hold_snm_vcc_mv hold_vtc.txt} {
        set bench [dict get $figures $figure]
        set square [square_margin [file join $folder $table]]
        set off [expr {abs($square - $bench) / $bench}]
        lappend result $figure [expr {$off < 0.05 ? "agrees" : "differs: bench $bench mV, squares $square mV"}]
    }
    set result
} -result {read_snm_mv agrees hold_snm_vcc_mv agrees}

# Stores both values, holds the cell supply 10 mV above and 20 mV below the
# retention voltage of the drv bench for HOLD, and reads the values back once
# the supply is restored. Above, both must be kept. Below, the value whose
# lobe closes first (the smaller lobe at the retention voltage) must be lost,
# and at the end of the hold it must have flipped while the other has not.
proc retention_check {corner temp hold} {
    set drv [sim drv $corner --at temp=$temp]
    set retention [dict get $drv retention_v]
    set weak [expr {[dict get $drv lobe0_retention_mv] < [dict get $drv lobe1_retention_mv] ? 0 : 1}]
    set strong [expr {1 - $weak}]
    set check [sim drv_check $corner --at vret=$retention --at hold=$hold]
    return [list above [dict get $check kept0_above] [dict get $check kept1_above] \
        weak_below [dict get $check kept${weak}_below] [dict get $check held${weak}_below] \
        strong_held [dict get $check held${strong}_below]]
}

# The drv bench's bisection against a walk down every 5 mV step of the same
# deck, on the extracted cell at fs 125 C
test drv-bisection-agrees {the bisection finds the retention voltage and lobes of the step-by-step walk in fewer runs} -body {
    set bisected [sim drv fs --at temp=125]
    set folder [run_folder drv]
    set channel [open [file join $folder run.sp]]
    set deck [read $channel]
    close $channel
    if {![regsub -line {^\.param bisect=1$} $deck {.param bisect=0} deck]} {
        return "the run's deck has no bisect parameter"
    }
    set walk [file join $folder walk.sp]
    set channel [open $walk w]
    puts $channel $deck
    close $channel
    file copy -force [file join $root build signoff lcsram.sim.drv spice .spiceinit] [file join $folder .spiceinit]
    set here [pwd]
    cd $folder
    catch {exec ngspice -b $walk 2>@1} log
    cd $here
    set walked [dict create]
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set walked $name $value
    }
    set result {}
    foreach name {retention_v lobe0_270_mv lobe1_270_mv lobe0_retention_mv lobe1_retention_mv} {
        if {![dict exists $walked $name]} {
            return "the walk printed no $name"
        }
        # signoff sim prints five digits
        set a [dict get $walked $name]
        set b [dict get $bisected $name]
        lappend result $name [expr {abs($a - $b) <= 1e-4 * max(abs($a), abs($b)) ? "same" : "walk $a, bisection $b"}]
    }
    lappend result fewer [expr {[dict get $bisected drv_runs] < [dict get $walked drv_runs]}]
} -result {retention_v same lobe0_270_mv same lobe1_270_mv same lobe0_retention_mv same lobe1_retention_mv same fewer 1}

test drv-check-fs {over 2 us at fs 125 C both values are kept above the retention voltage and the weaker is lost below} -body {
    retention_check fs 125 2u
} -result {above 1 1 weak_below 0 0 strong_held 1}

test drv-check-tt {over 2 us at tt 27 C both values are kept above the retention voltage and the weaker is lost below} -body {
    retention_check tt 27 2u
} -result {above 1 1 weak_below 0 0 strong_held 1}

# At tt the collapse outlasts 2 us, so the check is repeated over 200 us.
test drv-check-long-fs {over 200 us at fs 125 C both values are kept above the retention voltage and the weaker is lost below} -body {
    retention_check fs 125 200u
} -result {above 1 1 weak_below 0 0 strong_held 1}

test drv-check-long-tt {over 200 us at tt 27 C both values are kept above the retention voltage and the weaker is lost below} -body {
    retention_check tt 27 200u
} -result {above 1 1 weak_below 0 0 strong_held 1}

# The paper's topology, MN1's source on VSS, in a copy of the configuration
# with the schematic netlist made from a copy of the block dict. Returns the
# folder.
proc paper_topology {} {
    global root
    set work [file join [temporaryDirectory] paper_topology]
    file delete -force $work
    file mkdir [file join $work netlist]
    file copy [file join $root signoff] [file join $root benches] $work
    set channel [open [file join $root blocks lcsram16x16.tcl]]
    set text [read $channel]
    close $channel
    if {![regsub {mn1_source\s+\w+} $text {mn1_source VSS} text]} {
        return -code error "no mn1_source in the block dict"
    }
    set block [file join $work block.tcl]
    set channel [open $block w]
    puts $channel $text
    close $channel
    exec tclsh [file join $root netlist netlister.tcl] $block lcsram_bit [file join $work netlist lcsram_bit.spice]
    set channel [open [file join $work netlist lcsram_bit.spice]]
    set paper [regexp -line {^XMN1 N1 N2 VSS VSS } [read $channel]]
    close $channel
    if {!$paper} {
        return -code error "the copy's netlist does not have MN1's source on VSS"
    }
    return $work
}

# FIGURE of BENCH on the paper topology's schematic at ss -40 C, 1.08 V
proc paper_figure {work bench figure} {
    set here [pwd]
    cd $work
    catch {exec signoff sim signoff/lcsram.toml $bench --schematic --corner ss --samples 0 --at temp=-40 --at vdd=1.08 2>@1} output
    cd $here
    if {![regexp "$figure=(\[-+.0-9eE\]+)" $output -> value]} {
        return -code error "$bench printed no $figure\n$output"
    }
    return $value
}

# The paper's topology fails the write of 1 one cycle after a read at ss
# -40 C, and the bench must say so.
test write-paper-topology-fails {the write of 1 after a read with MN1 on VSS reports the window end at ss -40 C} -body {
    set work [paper_topology]
    set figure [paper_figure $work write_cell write1_after_read_ns]
    file delete -force $work
    set figure
} -result 4.575

# The N-curve with RWL at VDD shows no trip for a written 1 on the paper's
# topology, where MN1 holds N1 down, and the write bench must fail there too.
# The chosen cell trips, and the write_cell and flip_trip rows hold it.
test ncurve-no-trip-fails-write {with MN1 on VSS the RWL-high N-curve shows no trip and the write bench fails at ss -40 C} -body {
    set work [paper_topology]
    set trip [paper_figure $work ncurve flip1_trip_mv]
    set write [paper_figure $work write_cell write_ns]
    file delete -force $work
    list [expr {$trip < 0 ? "no trip" : "trips at $trip mV"}] [expr {$write > 2.0 ? "fails" : "writes in $write ns"}]
} -result {{no trip} fails}

# The RBL fall of the extracted cross slice with the row already awake,
# against C times the swing to the sense trip over the read current at the
# middle of that swing, both from benches/rbl_hand.sp at tt 27 C.
test rbl-hand {the RBL fall with the row awake agrees within a third with C times swing over the read current} -body {
    set figures [sim rbl_hand tt --at temp=27]
    set simulated [dict get $figures rbl_fall_ns]
    set hand [dict get $figures rbl_hand_ns]
    set off [expr {abs($hand - $simulated) / $simulated}]
    expr {$off < 1.0 / 3 ? "agrees" : "differs: simulated $simulated ns, hand $hand ns"}
} -result agrees

# The benches run on lcsram16x16_cross, whose idle rows' WWL drivers have no
# pull-up. The mismatch deck's case at ss -40 C, the mixed word after a write,
# must take the same time within 1 ps on lcsram16x16_cross_full, where every
# WWL driver is whole.
test slice-as-full {the mismatch deck's write is the same on the bench slice and on the slice with every WWL driver whole} -body {
    set slice [dict get [sim write_mc ss --at temp=-40 --at vdd=1.08] write_ns]
    set folder [run_folder write_mc]
    if {[catch {extracted lcsram16x16_cross_full} netlist]} {
        return $netlist
    }
    set here [pwd]
    set channel [open [file join $folder run.sp]]
    set deck [read $channel]
    close $channel
    if {![regsub -line {^\.include cells\.spice$} $deck ".include $netlist" deck]
            || ![regsub -line {^(Xdut .*) lcsram16x16_cross$} $deck {\1 lcsram16x16_cross_full} deck]} {
        return "the run's deck has no cells include or no Xdut line of the slice"
    }
    set full_deck [file join $folder full.sp]
    set channel [open $full_deck w]
    puts $channel $deck
    close $channel
    file copy -force [file join $root build signoff lcsram.sim.write_mc spice .spiceinit] [file join $folder .spiceinit]
    cd $folder
    catch {exec ngspice -b $full_deck 2>@1} log
    cd $here
    if {![regexp -line {^write_ns = (\S+)$} $log -> full]} {
        return "the full slice printed no write_ns"
    }
    expr {abs($full - $slice) <= 0.001 ? "same" : "full slice $full ns, bench slice $slice ns"}
} -result same

# The mixed word written one cycle after a write of the opposite word, the
# write bench's case 8 as write_mc runs it, against benches/write_plain.sp,
# which builds the same two writes with a source for each DIN pin, .ic lines
# of its own and plain .meas lines, at ss -40 C 1.08 V. Both take 20 ps
# steps, so they must agree to the picosecond.
test write-mixed-plain {the mixed write after a write agrees within 1 ps with the same writes built a second way} -body {
    set bench [dict get [sim write_mc ss --at temp=-40 --at vdd=1.08] write_ns]
    set plain [sim write_plain ss --at temp=-40 --at vdd=1.08]
    set second [dict get $plain plain_ns]
    if {[dict get $plain plain_n1_end_v] <= [dict get $plain plain_n2_end_v]} {
        return "the second construction did not write the far cell"
    }
    expr {abs($bench - $second) <= 0.001 ? "agrees" : "bench $bench ns, second construction $second ns"}
} -result agrees

# The write delay at tt 27 C against the stage count times the one-stage
# delays: the first stage timed from a sharp WEN to D1, the last from D1
# forced with the same sharp fall to WR. Every stage but the last drives one
# stage like itself; the last drives WR into all 16 RWL drivers.
test write-delay-hand {the chain's WEN-to-WR delay agrees within a third with the stages taken one at a time} -body {
    lappend ::auto_path $root
    package require esktile
    set block [esktile::block_load [file join $root blocks lcsram16x16.tcl]]
    set stages [dict get $block write_delay stages]
    if {$stages != 2} {
        return "the bench forces D1 as the last stage's input, which holds for two stages, not $stages"
    }
    set figures [sim delay_stage tt --at temp=27]
    set chain [dict get $figures chain_ns]
    set hand [expr {($stages - 1) * [dict get $figures first_stage_ns] + [dict get $figures last_stage_ns]}]
    set off [expr {abs($hand - $chain) / $chain}]
    expr {$off < 1.0 / 3 ? "agrees" : "differs: chain $chain ns, stages $hand ns"}
} -result agrees

# The floating standby power of a stored 0 against VCC times the currents
# that MW carries from WBL and both pull-ups from RWL, at tt 27 C. The n-well
# junctions and the gates draw the rest, about 1 %.
test leak-hand {the floating power of a stored 0 agrees within 5 % with 0.3 V times the currents of MW, MP1 and MP2} -body {
    set parts [sim leak_parts tt --schematic --at temp=27]
    set leak [sim leak tt --schematic --at temp=27]
    set hand [expr {0.3 * ([dict get $parts mw_pa] + [dict get $parts mp1_pa] + [dict get $parts mp2_pa])}]
    set bench [dict get $leak cell_pw_0_float]
    set off [expr {abs($hand - $bench) / $bench}]
    expr {$off < 0.05 ? "agrees" : "differs: bench $bench pW, hand $hand pW"}
} -result agrees

# The standby power bench's columns of stored 0s and of stored 1s, each cell
# on the real drivers, against the leak bench's one cell on sources, and its
# own WWL driver against wwl_leak, on the extracted cells at tt 27 C
test standby-against-leak {the standby column's power per cell agrees within 5 % with the leak bench, and its WWL driver within 1 %} -body {
    set standby [sim standby_power tt --at temp=27]
    set leak [sim leak tt --at temp=27]
    set wwl [sim wwl_leak tt --at temp=27]
    set result {}
    foreach {name reference limit} [list \
            cell_pw_column_a [dict get $leak cell_pw_0_pre] 0.05 \
            cell_pw_column_b [dict get $leak cell_pw_1_pre] 0.05 \
            wwl_driver_vdd_pw [dict get $wwl wwl_driver_pw] 0.01] {
        set value [dict get $standby $name]
        set off [expr {abs($value - $reference) / $reference}]
        lappend result [expr {$off < $limit ? "agrees" : "$name $value pW against $reference pW"}]
    }
    set result
} -result {agrees agrees agrees}

# The whole block's standby power against the sum of its parts from the
# standby power bench: 256 cells of the pattern at their column's power per
# cell, and 16 rows and 16 columns of periphery with the write delay, on the
# extracted cells at tt 27 C. The sum keeps what the RWL drivers push into
# VCC, which the block's cells draw again, so the block comes out lower.
test block-standby-against-parts {the block's standby power agrees within 5 % with the sum of the slice's own figures in each pattern} -body {
    set block [sim standby tt --at temp=27]
    set parts [sim standby_power tt --at temp=27]
    set log [file join [run_folder standby_power] run.log]
    if {[catch {exec tclsh [file join $root benches standby_power.tcl] $log} summed]
            || ![regexp -line {^periphery_nw = (\S+)$} $summed -> periphery]} {
        return "the power bench's post gave no periphery_nw\n$summed"
    }
    set result {}
    foreach {pattern column} {all0 a all1 b checker c} {
        set value [dict get $block block_nw_$pattern]
        set sum [expr {256 * [dict get $parts cell_pw_column_$column] / 1000.0 + $periphery}]
        set off [expr {abs($value - $sum) / $sum}]
        lappend result [expr {$off <= 0.05 ? "agrees" : "$pattern block $value nW against $sum nW"}]
    }
    set result
} -result {agrees agrees agrees}

# The wake at ss -40 C 1.08 V on the extracted whole block against the bench
# slice. tools/on_block.tcl reruns the slice's deck on the block with the
# cells that the slice lacks storing 0.
test block-wake-as-slice {the wake on the whole block is within 3 % of the slice's} -body {
    set slice [dict get [sim wake ss --at temp=-40 --at vdd=1.08] wake_to_read_ns]
    set folder [run_folder wake]
    if {[catch {extracted lcsram16x16} netlist]} {
        return $netlist
    }
    file copy -force [file join $root build signoff lcsram.sim.wake spice .spiceinit] [file join $folder .spiceinit]
    if {[catch {exec tclsh [file join $root tools on_block.tcl] $folder $netlist 2>@1} log]} {
        return "the block's run failed\n[string range $log end-2000 end]"
    }
    if {![regexp -line {^wake_to_read_ns = (\S+)$} $log -> block]} {
        return "the block printed no wake_to_read_ns"
    }
    expr {abs($block - $slice) <= 0.03 * $slice ? "agrees" : "block $block ns, slice $slice ns"}
} -result agrees

cleanupTests
