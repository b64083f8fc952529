# Sixty um column, 0.5 pF in one unit clear of the last dummy column
cell_width 60.0
rows 2
per_row 20
rd_units 40
unit_length 15.0
m1 {length 1.0 fingers 10 finger 20.0}
cl {width 10.0 length 12.5 units 1}
