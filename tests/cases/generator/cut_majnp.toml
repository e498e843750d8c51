cell = "cut_majnp"
schematic = "tests/cases/generator/cut_majnp.cdl"
inputs = ["A", "B", "C", "CLK"]
outputs = ["Y"]

[[stage]]
name = "nstage"
devices = ["MP0", "MN0", "MN1", "MN2", "MN3", "MN4", "MN5"]

[[stage]]
name = "pstage"
devices = ["MP1", "MP2", "MN6", "MN10", "MP10"]
