# Three rows of eleven with one spare place, six fingers at 1 um
cell_width 20.0
rows 3
per_row 11
rd_units 32
unit_length 20.0
m1 {length 1.0 fingers 6 finger 25.0}
cl {width 17.6 length 28.02 units 1}
