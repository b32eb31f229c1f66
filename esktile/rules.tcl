# Design rules in um. A name found in the kit's $sg13g2::ruleset is taken from there,
# and the table below holds only what the ruleset lacks.

namespace eval esktile {
    variable kit_names {
        diff_surround contact_size sub_surround diff_spacing poly_spacing
        diff_poly_space gate_extension metal_spacing mmetal_spacing via_size
        poly_surround metal_surround
    }

    variable own_rules [dict create]
    dict set own_rules grid           0.005  ;# manufacturing grid
    dict set own_rules diff_width     0.15   ;# Act.a
    dict set own_rules poly_width     0.13   ;# Gat.a
    dict set own_rules polycont_diff  0.14   ;# Cnt.e
    dict set own_rules contact_spacing 0.18  ;# Cnt.b
    dict set own_rules diffcont_gate  0.11   ;# Cnt.f
    dict set own_rules nwell_ndiff    0.31   ;# NW.d
    dict set own_rules nwell_ntap     0.24   ;# NW.e
    dict set own_rules nwell_ptap     0.24   ;# NW.f
    dict set own_rules fet_tap        0.33   ;# pSD.j + pSD.c1, and pSD.i + pSD.d1
    dict set own_rules metal1_width   0.16   ;# M1.a
    dict set own_rules via_endcap     0.05   ;# M2.c1, Mn enclosure of a via on two opposite sides
    dict set own_rules metal1_area    0.09   ;# M1.d, in um2
    dict set own_rules metal2_area    0.144  ;# M2.d, in um2
    dict set own_rules via_spacing    0.22   ;# V1.b, V2.b
    dict set own_rules wide_metal1_spacing 0.22 ;# M1.e
    dict set own_rules wide_metal2_spacing 0.24 ;# M2.e

    proc rule {name} {
        variable kit_names
        variable own_rules
        if {$name in $kit_names} {
            if {![info exists ::sg13g2::ruleset]} {
                error "rule $name comes from the kit's sg13g2::ruleset, which is not loaded (start Magic with the kit's magicrc)"
            }
            return [dict get $::sg13g2::ruleset $name]
        }
        if {[dict exists $own_rules $name]} {
            return [dict get $own_rules $name]
        }
        error "unknown rule $name"
    }

    # Every key of the defaults must be given.
    proc keys_check {owner defaults parameters} {
        dict for {key value} $defaults {
            if {![dict exists $parameters $key]} {
                error "$owner: missing parameter $key"
            }
        }
    }

    # A length in um must be a number, at least its minimum, and on the grid.
    proc length_check {owner key value least {source {}}} {
        if {![string is double -strict $value]} {
            error "$owner: $key = $value is not a number"
        }
        if {$value < $least - 1e-9} {
            set label [expr {$source eq {} ? {} : " ($source)"}]
            error "$owner: $key = $value is under the [format %g $least] um minimum$label"
        }
        set grid [rule grid]
        set steps [expr {$value / $grid}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "$owner: $key = $value is off the $grid um grid"
        }
    }

    proc flags_check {owner key value count} {
        set good [expr {[llength $value] == $count}]
        foreach flag $value {
            if {$flag ni {0 1}} {
                set good 0
            }
        }
        if {!$good} {
            error "$owner: $key = {$value} is not $count flags of 0 or 1"
        }
    }

    # The least contact-to-gate distance on a strip, with the rule behind it.
    # A contact on a strip narrower than its pad has the pad standing out beside
    # the gate, and the pad must keep the poly-to-diffusion space from it.
    proc strip_gap_minimum {w contacted} {
        set enc [rule diff_surround]
        set least [rule diffcont_gate]
        if {$contacted && $w < [rule contact_size] + 2 * $enc - 1e-9} {
            set padded [expr {$enc + [rule diff_poly_space]}]
            if {$padded > $least} {
                return [list $padded "Gat.d, contact pads beside a $w um strip"]
            }
        }
        return [list $least Cnt.f]
    }
}
