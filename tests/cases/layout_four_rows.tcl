# Twenty um column, four rows wider than the guard ring, 0.5 pF in one unit
cell_width 20.0
rows 4
per_row 10
rd_units 40
unit_length 15.0
m1 {length 0.5 fingers 6 finger 20.0}
cl {width 17.6 length 14.0 units 1}
