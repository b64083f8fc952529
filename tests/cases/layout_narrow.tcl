# Twelve um column, three rows, 5 pF in nine units
cell_width 12.0
rows 3
per_row 5
rd_units 15
unit_length 20.0
m1 {length 0.5 fingers 4 finger 10.0}
cl {width 9.6 length 29.0 units 9}
