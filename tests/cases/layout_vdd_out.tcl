# Forty um column with M1 wider than the array
cell_width 40.0
rows 2
per_row 8
rd_units 16
unit_length 30.0
m1 {length 1.0 fingers 24 finger 20.0}
cl {width 30.0 length 25.0 units 2}
