# Block dicts: reading and checking

namespace eval esktile {
    variable models {sg13_lv_nmos sg13_lv_pmos}
    variable device_roles {
        pull_up      sg13_lv_pmos
        pull_down_n1 sg13_lv_nmos
        pull_down_n2 sg13_lv_nmos
        write        sg13_lv_nmos
        read         sg13_lv_nmos
    }
    variable periphery_roles {
        rwl_in_p  sg13_lv_pmos
        rwl_in_n  sg13_lv_nmos
        rwl_wr_p  sg13_lv_pmos
        rwl_wr_n  sg13_lv_nmos
        rwl_out_p sg13_lv_pmos
        rwl_out_n sg13_lv_nmos
        precharge sg13_lv_pmos
        sense_p   sg13_lv_pmos
        sense_n   sg13_lv_nmos
        wwl_in_p  sg13_lv_pmos
        wwl_in_n  sg13_lv_nmos
        wwl_out_p sg13_lv_pmos
        wwl_out_n sg13_lv_nmos
        delay_p   sg13_lv_pmos
        delay_n   sg13_lv_nmos
        wbl_in_p  sg13_lv_pmos
        wbl_in_n  sg13_lv_nmos
        wbl_p     sg13_lv_pmos
        wbl_n     sg13_lv_nmos
        wbl_clamp sg13_lv_nmos
    }

    # A block file is a Tcl script whose result is the dict. It runs in a safe
    # interpreter, so a block file can describe sizes but cannot act.
    proc block_load {path} {
        if {![file readable $path]} {
            error "block file $path: cannot be read"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set sandbox [interp create -safe]
        set failed [catch {$sandbox eval $text} block]
        interp delete $sandbox
        if {$failed} {
            error "block file $path: $block"
        }
        block_check $block $path
        return $block
    }

    # The source of MN1 that the block does not choose, for the second bit cell
    proc mn1_source_other {block} {
        return [dict get {VSS WWL WWL VSS} [dict get $block mn1_source]]
    }

    # One device of a group: model, total width, length and an optional finger
    # count, each finger on the grid and at least a minimum device wide
    proc device_check {source name kind device} {
        variable models
        if {[catch {dict size $device}]} {
            error "$source: $name = $device is not a dict"
        }
        foreach key {model w l} {
            if {![dict exists $device $key]} {
                error "$source: missing key $name.$key"
            }
        }
        set model [dict get $device model]
        if {$model ni $models} {
            error "$source: $name.model = $model is not one of [join $models {, }]"
        }
        if {$model ne $kind} {
            error "$source: $name.model = $model, but the [lindex [split $name .] end] device must be $kind"
        }
        set fingers 1
        if {[dict exists $device fingers]} {
            set fingers [dict get $device fingers]
            if {![string is integer -strict $fingers] || $fingers < 1} {
                error "$source: $name.fingers = $fingers is not a positive whole number"
            }
        }
        set grid [rule grid]
        foreach {key least} [list w [rule diff_width] l [rule poly_width]] {
            set value [dict get $device $key]
            if {![string is double -strict $value]} {
                error "$source: $name.$key = $value is not a number"
            }
            if {$key eq "w"} {
                set value [expr {$value / $fingers}]
            }
            set label [expr {$key eq "w" && $fingers > 1 ? "$name.w per finger" : "$name.$key"}]
            if {$value < $least - 1e-9} {
                error "$source: $label = $value is under the $least um minimum"
            }
            set steps [expr {$value / $grid}]
            if {abs($steps - round($steps)) > 1e-6} {
                error "$source: $label = $value is off the $grid um grid"
            }
        }
    }

    proc block_check {block {source block}} {
        variable device_roles
        variable periphery_roles

        if {[catch {dict size $block}]} {
            error "$source: not a dict"
        }
        foreach key {rows columns rails devices mn1_source} {
            if {![dict exists $block $key]} {
                error "$source: missing key $key"
            }
        }

        # array size
        foreach key {rows columns} {
            set value [dict get $block $key]
            if {![string is integer -strict $value] || $value < 1} {
                error "$source: $key = $value is not a positive whole number"
            }
        }

        # MN1's source: the paper's VSS, or the row's WWL
        set mn1_source [dict get $block mn1_source]
        if {$mn1_source ni {VSS WWL}} {
            error "$source: mn1_source = $mn1_source is not VSS or WWL"
        }

        # rails
        set rails [dict get $block rails]
        if {[catch {dict size $rails}]} {
            error "$source: rails = $rails is not a dict"
        }
        foreach rail {vdd vcc} {
            if {![dict exists $rails $rail]} {
                error "$source: missing key rails.$rail"
            }
            set value [dict get $rails $rail]
            if {![string is double -strict $value] || $value <= 0} {
                error "$source: rails.$rail = $value is not a positive number"
            }
        }
        if {[dict get $rails vcc] >= [dict get $rails vdd]} {
            error "$source: rails.vcc = [dict get $rails vcc] is not below rails.vdd = [dict get $rails vdd]"
        }

        # devices
        foreach {group roles} [list devices $device_roles periphery $periphery_roles] {
            if {![dict exists $block $group]} {
                error "$source: missing key $group"
            }
            set devices [dict get $block $group]
            if {[catch {dict size $devices}]} {
                error "$source: $group = $devices is not a dict"
            }
            dict for {role kind} $roles {
                if {![dict exists $devices $role]} {
                    error "$source: missing key $group.$role"
                }
                device_check $source $group.$role $kind [dict get $devices $role]
            }
        }

        # the write delay: an even number of inverters, so that WR follows WEN
        if {![dict exists $block write_delay stages]} {
            error "$source: missing key write_delay.stages"
        }
        set stages [dict get $block write_delay stages]
        if {![string is integer -strict $stages] || $stages < 2 || $stages % 2} {
            error "$source: write_delay.stages = $stages is not an even whole number of at least 2"
        }
        return $block
    }
}
