cell = "probe_tgate"
schematic = "tests/cases/generator/probe_tgate.cdl"
inputs = ["A", "CLK"]
outputs = ["Y"]

[[stage]]
name = "clock"
devices = ["MN1", "MP1"]

[[stage]]
name = "pass"
devices = ["MN0", "MP0"]
split = [["CLK", "CLKB"]]
