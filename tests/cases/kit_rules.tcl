# Prints the kit's numbers for the rules named in RULES, from $sg13g2::ruleset.

set values {}
foreach name $::env(RULES) {
    lappend values $name [dict get $::sg13g2::ruleset $name]
}
puts "kit_rules: $values"
quit -noprompt
