# Sixty um column, three rows with two spares, 5 pF in three units
cell_width 60.0
rows 3
per_row 20
rd_units 58
unit_length 10.0
m1 {length 0.5 fingers 24 finger 10.0}
cl {width 30.0 length 27.5 units 3}
