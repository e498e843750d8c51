cell = "probe_dfrq"
schematic = "tests/cases/generator/probe_dfrq.cdl"
inputs = ["D", "RESET_B", "CLK"]
outputs = ["Q"]
attempts = 2

# each latch pairs its transmission gate with its keeper on the crossed clock columns, so no stage splits a gate
[[stage]]
name = "clock"
devices = ["MN1", "MP1", "MN2", "MP2"]

[[stage]]
name = "master"
devices = ["MN3", "MP3", "MN4", "MN5", "MP4", "MP5", "MN6", "MN7", "MP6", "MP7"]

[[stage]]
name = "slave"
devices = ["MN8", "MP8", "MN9", "MP9", "MN10", "MN11", "MN12", "MP10", "MP11", "MP12"]

[[stage]]
name = "output"
devices = ["MN13", "MP13"]
