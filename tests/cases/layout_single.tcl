# One row of nine
cell_width 20.0
rows 1
per_row 9
rd_units 9
unit_length 30.0
m1 {length 1.5 fingers 4 finger 20.0}
cl {width 17.6 length 28.02 units 1}
