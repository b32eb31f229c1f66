package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require esktile

set good [esktile::block_load [file join $root blocks lcsram16x16.tcl]]

# Runs a check and returns its message, or "ok"
proc verdict {block} {
    if {[catch {esktile::block_check $block test} message]} {
        return $message
    }
    return ok
}

proc with {path value} {
    global good
    set block $good
    return [dict set block {*}$path $value]
}

proc without {path} {
    global good
    set block $good
    return [dict unset block {*}$path]
}

test dict-good {the block dict passes} -body {
    verdict $good
} -result ok

test dict-missing-rows {a missing key is named} -body {
    verdict [without rows]
} -result {test: missing key rows}

test dict-missing-rail {a missing rail is named} -body {
    verdict [without {rails vcc}]
} -result {test: missing key rails.vcc}

test dict-missing-device {a missing device is named} -body {
    verdict [without {devices write}]
} -result {test: missing key devices.write}

test dict-missing-length {a missing size is named} -body {
    verdict [without {devices read l}]
} -result {test: missing key devices.read.l}

test dict-missing-mn1-source {a dict that does not name MN1's source stops the build} -body {
    verdict [without mn1_source]
} -result {test: missing key mn1_source}

test dict-mn1-source-bad {MN1's source is VSS or WWL and nothing else} -body {
    list [verdict [with mn1_source VSS]] [verdict [with mn1_source WWL]] [verdict [with mn1_source RWL]] \
        [verdict [with mn1_source vss]]
} -result {ok ok {test: mn1_source = RWL is not VSS or WWL} {test: mn1_source = vss is not VSS or WWL}}

test dict-width-at-limit {W of 0.15 um is legal} -body {
    verdict [with {devices read w} 0.15]
} -result ok

test dict-width-under {W one grid step under 0.15 um stops the build} -body {
    verdict [with {devices read w} 0.145]
} -result {test: devices.read.w = 0.145 is under the 0.15 um minimum}

test dict-length-at-limit {L of 0.13 um is legal} -body {
    verdict [with {devices write l} 0.13]
} -result ok

test dict-length-under {L one grid step under 0.13 um stops the build} -body {
    verdict [with {devices pull_up l} 0.125]
} -result {test: devices.pull_up.l = 0.125 is under the 0.13 um minimum}

test dict-model-nokit {a model of no kit stops the build} -body {
    verdict [with {devices read model} nokit_nmos]
} -result {test: devices.read.model = nokit_nmos is not one of sg13_lv_nmos, sg13_lv_pmos}

test dict-model-swapped {a pull-up on the nmos model stops the build} -body {
    verdict [with {devices pull_up model} sg13_lv_nmos]
} -result {test: devices.pull_up.model = sg13_lv_nmos, but the pull_up device must be sg13_lv_pmos}

test dict-not-number {a size that is not a number stops the build} -body {
    verdict [with {devices pull_down_n1 w} wide]
} -result {test: devices.pull_down_n1.w = wide is not a number}

test dict-off-grid {a size off the 0.005 um grid stops the build} -body {
    verdict [with {devices pull_down_n2 w} 0.152]
} -result {test: devices.pull_down_n2.w = 0.152 is off the 0.005 um grid}

test dict-missing-periphery {a dict without periphery sizes stops the build} -body {
    verdict [without periphery]
} -result {test: missing key periphery}

test dict-missing-driver {a missing periphery device is named} -body {
    verdict [without {periphery rwl_out_n}]
} -result {test: missing key periphery.rwl_out_n}

test dict-periphery-swapped {a sense pull-up on the nmos model stops the build} -body {
    verdict [with {periphery sense_p model} sg13_lv_nmos]
} -result {test: periphery.sense_p.model = sg13_lv_nmos, but the sense_p device must be sg13_lv_pmos}

test dict-fingers-at-limit {four fingers of 0.15 um are legal} -body {
    verdict [with {periphery rwl_out_p} {model sg13_lv_pmos w 0.60 l 0.13 fingers 4}]
} -result ok

test dict-fingers-under {four fingers in 0.58 um are each under 0.15 um} -body {
    verdict [with {periphery rwl_out_p} {model sg13_lv_pmos w 0.58 l 0.13 fingers 4}]
} -result {test: periphery.rwl_out_p.w per finger = 0.145 is under the 0.15 um minimum}

test dict-fingers-off-grid {three fingers in 1.00 um are off the grid} -body {
    verdict [with {periphery rwl_out_p} {model sg13_lv_pmos w 1.00 l 0.13 fingers 3}]
} -result {test: periphery.rwl_out_p.w per finger = 0.3333333333333333 is off the 0.005 um grid}

test dict-fingers-garbled {a finger count that is not a whole number stops the build} -body {
    list [verdict [with {periphery sense_p fingers} 0]] [verdict [with {periphery sense_p fingers} two]]
} -result {{test: periphery.sense_p.fingers = 0 is not a positive whole number} {test: periphery.sense_p.fingers = two is not a positive whole number}}

test dict-rows-zero {zero rows stop the build} -body {
    verdict [with rows 0]
} -result {test: rows = 0 is not a positive whole number}

test dict-rail-not-number {a rail that is not a number stops the build} -body {
    verdict [with {rails vdd} high]
} -result {test: rails.vdd = high is not a positive number}

test dict-vcc-over-vdd {VCC at or over VDD stops the build} -body {
    verdict [with {rails vcc} 1.2]
} -result {test: rails.vcc = 1.2 is not below rails.vdd = 1.2}

test dict-not-dict {a block that is not a dict stops the build} -body {
    verdict {rows 16 columns}
} -result {test: not a dict}

test load-missing {a missing block file fails} -body {
    list [catch {esktile::block_load [file join $root tests cases no_such_block.tcl]} message] \
        [string match "*cannot be read" $message]
} -result {1 1}

test load-garbled {a garbled block file fails} -body {
    list [catch {esktile::block_load [file join $root tests cases block_garbled.tcl]} message] \
        [string match "block file *block_garbled.tcl: *" $message]
} -result {1 1}

test load-nokit {a block file with a made-up model fails} -body {
    catch {esktile::block_load [file join $root tests cases block_nokit_model.tcl]} message
    set message
} -match glob -result {*devices.read.model = nokit_nmos is not one of sg13_lv_nmos, sg13_lv_pmos}

test load-safe {a block file cannot run commands} -setup {
    set path [makeFile {file delete -force /tmp/esktile_canary; dict create} block_unsafe.tcl]
} -body {
    catch {esktile::block_load $path} message
    string match {*invalid command name "file"*} $message
} -cleanup {
    removeFile block_unsafe.tcl
} -result 1

test rule-own {a rule the kit lacks comes from rules.tcl} -body {
    esktile::rule polycont_diff
} -result 0.14

test rule-kit-missing {a kit rule outside Magic says where it comes from} -body {
    catch {esktile::rule diff_spacing} message
    set message
} -match glob -result {*sg13g2::ruleset*}

cleanupTests
