# Twelve um column, four rows of two, each climb beside a step over RS
cell_width 12.0
rows 4
per_row 2
rd_units 8
unit_length 20.0
m1 {length 0.5 fingers 4 finger 8.0}
cl {width 9.6 length 20.0 units 2}
