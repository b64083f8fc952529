# Throw-away configuration for layout generator tests
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.3
temp = 85

[[corner]]
name = "ff"
process = "ff"
vdd = 3.3
temp = -40

[[cell]]
name = "column_amp"
layout = "build/column_amp.gds"
schematic = "cells/column_amp.spice"
ports = "VDD VSS IN OUT"
