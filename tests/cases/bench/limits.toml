# Static bench rows of the test cells

[[spec]]
name = "nand2_1_static_low"
figure = "static.nand2_1_low_V"
max = 0.72
unit = "V"

[[spec]]
name = "nand2_1_static_high"
figure = "static.nand2_1_high_V"
min = 1.62
unit = "V"

[[spec]]
name = "inv_1_static_low"
figure = "static.inv_1_low_V"
max = 0.72
unit = "V"

[[spec]]
name = "inv_1_static_high"
figure = "static.inv_1_high_V"
min = 1.62
unit = "V"

[[spec]]
name = "inv_2_static_low"
figure = "static.inv_2_low_V"
max = 0.72
unit = "V"

[[spec]]
name = "inv_2_static_high"
figure = "static.inv_2_high_V"
min = 1.62
unit = "V"

[[spec]]
name = "buf_2_static_low"
figure = "static.buf_2_low_V"
max = 0.72
unit = "V"

[[spec]]
name = "buf_2_static_high"
figure = "static.buf_2_high_V"
min = 1.62
unit = "V"

[[spec]]
name = "tie_1_static_low"
figure = "static.tie_1_low_V"
max = 0.72
unit = "V"

[[spec]]
name = "tie_1_static_high"
figure = "static.tie_1_high_V"
min = 1.62
unit = "V"

[[spec]]
name = "inv_1_rise_fall"
figure = "static.inv_1_imbalance_pct"
max = 10
unit = "%"

[[spec]]
name = "buf_2_rise_fall"
figure = "static.buf_2_imbalance_pct"
max = 10
unit = "%"

[[spec]]
name = "inv_2_rise_fall"
figure = "static.inv_2_imbalance_pct"
max = 10
unit = "%"
