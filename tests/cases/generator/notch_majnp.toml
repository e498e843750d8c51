cell = "notch_majnp"
function = "CLK&(A&B | B&C | C&A)"
schematic = "tests/cases/generator/notch_majnp.cdl"
inputs = ["A", "B", "C", "CLK"]
outputs = ["Y"]
# dynamic: inputs may only rise while CLK is high
precharge = "!CLK"

# nearest static composition of kit cells: the majority from o21ai, nand2 and nand2, gated by and2 with CLK
kit_composition = ["sg13g2_o21ai_1", "sg13g2_nand2_1", "sg13g2_nand2_1", "sg13g2_and2_1"]
comparison = "maj3clk"

# the N stage, then the P stage with the clock inverter beside the P stage's CLKB column,
# so CLKB never crosses the N stage and CLK reaches the N stage on a poly runner
[[stage]]
name = "nstage"
devices = ["MP0", "MN0", "MN1", "MN2", "MN3", "MN4", "MN5", "MN7", "MP7", "MP8"]

[[stage]]
name = "pstage"
devices = ["MP1", "MP2", "MN6", "MN10", "MP10"]
