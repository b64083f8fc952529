# Throw-away configuration for buffer-shaper layout generator tests
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[cell]]
name = "buffer_shaper"
layout = "build/buffer_shaper.gds"
schematic = "cells/buffer_shaper.spice"
ports = "VDD VSS IN OUT PR NB"
