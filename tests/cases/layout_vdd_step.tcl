# Last RD unit beside RS, entered by a metal 2 step, with VDD on its bottom pad
cell_width 20.0
rows 2
per_row 6
rd_units 10
unit_length 25.0
m1 {length 1.0 fingers 6 finger 15.0}
cl {width 17.6 length 28.0 units 3}
