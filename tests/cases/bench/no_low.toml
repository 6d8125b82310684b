# tl_inv_1 without its low row, which is commented out

[[spec]]
name = "inv_1_static_low"
# figure = "static.inv_1_low_V"
max = 0.72
unit = "V"

[[spec]]
name = "inv_1_static_high"
figure = "static.inv_1_high_V"
min = 1.62
unit = "V"

[[spec]]
name = "inv_1_rise_fall"
figure = "static.inv_1_imbalance_pct"
max = 10
unit = "%"
