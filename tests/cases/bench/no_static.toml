# Rows of the adiabatic benches only

[[spec]]
name = "inv_1_sym_high"
figure = "adiabatic_sym.inv_1_high_V"
min = 1.62
unit = "V"

[[spec]]
name = "inv_1_sym_low"
figure = "adiabatic_sym.inv_1_low_V"
max = 0.72
unit = "V"
