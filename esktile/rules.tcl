# Design rules in um. A name found in the kit's $sg13g2::ruleset is taken from there;
# the table below holds only what the ruleset lacks, with the rule name from the
# SG13G2 layout rules beside each number.

namespace eval esktile {
    variable kit_names {
        poly_surround diff_surround contact_size via_size metal_surround
        sub_surround diff_spacing poly_spacing diff_poly_space gate_extension
        metal_spacing mmetal_spacing
    }

    variable own_rules [dict create \
        grid             0.005  \
        diff_width       0.15   \
        diff_overhang    0.23   \
        diff_area        0.122  \
        poly_width       0.13   \
        poly_area        0.09   \
        polycont_diff    0.14   \
        diffcont_gate    0.11   \
        nwell_ndiff      0.31   \
        nwell_ntap       0.24   \
        fet_tap          0.33   \
        metal1_width     0.16   \
        metal1_area      0.09   \
        metal2_width     0.20   \
        metal2_area      0.144  \
        metal3_width     0.20   \
        via_enclosure    0.05   \
        latchup_tie      20.0   \
    ]
    # diff_width     Act.a       diff_overhang  Act.c       diff_area     Act.d
    # poly_width     Gat.a       poly_area      Gat.e       polycont_diff Cnt.e
    # diffcont_gate  Cnt.f       nwell_ndiff    NW.d        nwell_ntap    NW.e
    # fet_tap        pSD.j + pSD.c1 (and pSD.i + pSD.d1 for the n-well tie)
    # metal1_width   M1.a        metal1_area    M1.d        metal2_width  M2.a
    # metal2_area    M2.d        metal3_width   M3.a        via_enclosure V1.c1
    # latchup_tie    LU.b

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
