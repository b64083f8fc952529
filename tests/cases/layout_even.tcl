# Three rows of ten, two fingers, RD climbing by risers
cell_width 20.0
rows 3
per_row 10
rd_units 30
unit_length 15.0
m1 {length 3.0 fingers 2 finger 30.0}
cl {width 17.6 length 28.02 units 1}
