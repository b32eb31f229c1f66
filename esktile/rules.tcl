# Design rules in um. A name found in the kit's $sg13g2::ruleset is taken from there,
# and the table below holds only what the ruleset lacks.

namespace eval esktile {
    variable kit_names {
        diff_surround contact_size sub_surround diff_spacing poly_spacing
        diff_poly_space gate_extension metal_spacing mmetal_spacing via_size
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
}
