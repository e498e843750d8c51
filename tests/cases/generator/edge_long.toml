cell = "edge_long"
schematic = "tests/cases/generator/edge_long.cdl"
inputs = ["A"]
outputs = ["Y"]

[[stage]]
name = "long"
devices = ["MN1", "MP1"]

[[stage]]
name = "short"
devices = ["MN2", "MP2"]
