# One row with one RS unit, left source stripe beyond the first RD column
cell_width 20.0
rows 1
per_row 4
rd_units 4
unit_length 40.0
m1 {length 1.0 fingers 8 finger 28.69}
cl {width 17.6 length 28.02 units 1}
