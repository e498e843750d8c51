cell = "probe_invchain"
schematic = "tests/cases/generator/probe_invchain.cdl"
inputs = ["A"]
outputs = ["Y"]

[[stage]]
name = "first"
devices = ["MN1", "MP1"]

[[stage]]
name = "second"
devices = ["MN2", "MP2"]

[[stage]]
name = "third"
devices = ["MN3", "MP3"]

[[stage]]
name = "last"
devices = ["MN4", "MP4"]
