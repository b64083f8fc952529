# Two corners at two temperatures for the datasheet tests

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_rc_low"
process = "ss"
vdd = 3.3
temp = 27
res = "low"
cap = "low"

[[spec]]
name = "gain"
figure = "gain.gain"
min = 6.5
max = 9.5
unit = "V/V"
about = "small-signal gain from IN to OUT at 1 kHz"
at = {temp = [-40, 27]}

[[spec]]
name = "noise"
figure = "noise.vn_cds_uv"
max = 45
unit = "uVrms"
about = "input-referred noise after correlated double sampling"
at = {temp = [-40, 27]}

[[spec]]
name = "area"
figure = "column_amp.area_um2"
max = 10000
unit = "um2"

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 30
unit = "dB"
about = "gain from IN over gain from VDD, at 1 kHz"
stretch = true
at = {temp = [-40, 27]}

[[spec]]
name = "width"
figure = "column_amp.width_um"
max = 20
unit = "um"
about = "cell width across the column pitch"
stretch = true
