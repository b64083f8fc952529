# Three rows of eleven, four fingers, RD climbing by stacks
cell_width 20.0
rows 3
per_row 11
rd_units 33
unit_length 20.0
m1 {length 2.0 fingers 4 finger 20.0}
cl {width 17.6 length 28.02 units 1}
