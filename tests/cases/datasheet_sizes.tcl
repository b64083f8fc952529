# Written by mulcas size tests/cases/column_amp.spec
cell_width 20.0 m1 {width 229.52 length 1.0 fingers 8 finger 28.69} unit {width 0.69 length 44.28 ohms 21380.5} rd_units 23 rs_units 2 cl {width 17.6 length 28.02 units 1}
