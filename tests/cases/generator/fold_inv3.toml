cell = "fold_inv3"
schematic = "tests/cases/generator/fold_inv3.cdl"
inputs = ["A"]
outputs = ["Y"]

[[stage]]
name = "inverter"
devices = ["MN0", "MP0"]
