cell = "probe_dfrbq"
schematic = "tests/cases/generator/probe_dfrbq.cdl"
inputs = ["D", "RESET_B", "CLK"]
outputs = ["Q"]

# every attempt so far has been unroutable with the master or the clock stage alone in the
# unsat core, so two attempts show the failure; the probes stage makes them once per run
attempts = 2

# the clock inverters, the master latch, the slave latch and the output inverter, in signal order;
# the transmission gates put their two clock phases on one split column
[[stage]]
name = "clock"
devices = ["MN1", "MP1", "MN2", "MP2"]

[[stage]]
name = "master"
devices = ["MN3", "MP3", "MN4", "MN5", "MP4", "MP5", "MN6", "MP6", "MN7", "MP7"]
split = [["ckn", "ckp"], ["ckp", "ckn"]]

[[stage]]
name = "slave"
devices = ["MN8", "MP8", "MN9", "MP9", "MN10", "MN11", "MP10", "MP11", "MN12", "MP12"]
split = [["ckp", "ckn"], ["ckn", "ckp"]]

[[stage]]
name = "output"
devices = ["MN13", "MP13"]
