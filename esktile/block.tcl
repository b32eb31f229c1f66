# Block dicts: reading and checking

namespace eval esktile {
    variable models {sg13_lv_nmos sg13_lv_pmos}
    variable device_roles {
        pull_up   sg13_lv_pmos
        pull_down sg13_lv_nmos
        write     sg13_lv_nmos
        read      sg13_lv_nmos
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

    proc block_check {block {source block}} {
        variable models
        variable device_roles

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
        set devices [dict get $block devices]
        if {[catch {dict size $devices}]} {
            error "$source: devices = $devices is not a dict"
        }
        dict for {role kind} $device_roles {
            if {![dict exists $devices $role]} {
                error "$source: missing key devices.$role"
            }
            set device [dict get $devices $role]
            if {[catch {dict size $device}]} {
                error "$source: devices.$role = $device is not a dict"
            }
            foreach key {model w l} {
                if {![dict exists $device $key]} {
                    error "$source: missing key devices.$role.$key"
                }
            }
            set model [dict get $device model]
            if {$model ni $models} {
                error "$source: devices.$role.model = $model is not one of [join $models {, }]"
            }
            if {$model ne $kind} {
                error "$source: devices.$role.model = $model, but the $role device must be $kind"
            }
            set grid [rule grid]
            foreach {key least} [list w [rule diff_width] l [rule poly_width]] {
                set value [dict get $device $key]
                if {![string is double -strict $value]} {
                    error "$source: devices.$role.$key = $value is not a number"
                }
                if {$value < $least - 1e-9} {
                    error "$source: devices.$role.$key = $value is under the $least um minimum"
                }
                set steps [expr {$value / $grid}]
                if {abs($steps - round($steps)) > 1e-6} {
                    error "$source: devices.$role.$key = $value is off the $grid um grid"
                }
            }
        }
        return $block
    }
}
