* ideal stand-in for the column amplifier: a divider passes half of VDD to OUT
.subckt column_amp VDD VSS IN OUT
Rtop VDD OUT 100k
Rbottom OUT VSS 100k
Gm OUT VSS IN VSS 160u
Cload OUT VSS 1p
.ends column_amp
