# Test configuration: input levels of a Tolas output in a block

[library]
cells = ["tl_inv_1", "tl_nand2_1"]
levels = {Y = [0.72, 1.62], A = [0.6, 1.8], B = [0.6, 1.8]}

[[corner]]
name = "tt"
lib = ["lib/tolas__tt_025C_1v80.lib"]
