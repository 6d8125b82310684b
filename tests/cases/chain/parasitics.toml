# Parasitics of the chain tests: the library takes its value from [vars], and tl_tap_1 its own
[vars]
parasitics = "rc"

[library]
cells = ["tl_inv_1", "tl_tap_1"]
parasitics = "$parasitics"

[[cell]]
name = "tl_tap_1"
parasitics = "c"
