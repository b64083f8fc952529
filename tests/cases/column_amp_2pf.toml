# Drawn checks of the 2 pF column amplifier
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[cell]]
name = "column_amp"
layout = "build/column_amp.gds"
schematic = "cells/column_amp.spice"
ports = "VDD VSS IN OUT"
