# Buffer-shaper at an 80 kHz high-pass corner, a test case beside the locked limits.
# Only the high-pass row differs (80 kHz within 20%), so the equations can be compared
# with ngspice where the reset pole lies closer to f_hp.

kind = "analog"
kit = "sky130"

# Process corners
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.3
temp = 27

[[corner]]
name = "ff"
process = "ff"
vdd = 3.3
temp = 27

# Binding rows, held at the typical corner
[[spec]]
name = "highpass"
figure = "shaper.f_hp_khz"
min = 64
max = 96
unit = "kHz"
about = "high-pass corner of the shaper, 80 kHz within 20%"
corners = ["tt"]
reason = "the specification sets the filter corners at the typical corner only"

[[spec]]
name = "lowpass"
figure = "shaper.f_lp_khz"
min = 1280
max = 1920
unit = "kHz"
about = "low-pass corner of the shaper, 1.6 MHz within 20%"
corners = ["tt"]
reason = "the specification sets the filter corners at the typical corner only"

[[spec]]
name = "current"
figure = "shaper.idd_ua"
max = 2
unit = "uA"
about = "supply current of buffer and low-pass follower together, bias generator excluded"
corners = ["tt"]
reason = "the specification sets the 2 uA budget at the typical corner only"
