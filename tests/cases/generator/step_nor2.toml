cell = "step_nor2"
schematic = "tests/cases/generator/step_nor2.cdl"
inputs = ["A", "B"]
outputs = ["Y"]

[[stage]]
name = "nor"
devices = ["MN0", "MN1", "MP0", "MP1"]
