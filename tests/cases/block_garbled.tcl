# unbalanced brace
dict create rows 16 columns 16 rails {vdd 1.2 vcc 0.3
