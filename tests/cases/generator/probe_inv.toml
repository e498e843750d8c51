cell = "probe_inv"
schematic = "tests/cases/generator/probe_inv.cdl"
inputs = ["A"]
outputs = ["Y"]

[[stage]]
name = "inverter"
devices = ["MN0", "MP0"]
