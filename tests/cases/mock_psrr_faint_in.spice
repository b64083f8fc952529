* faint stand-in for the column amplifier: IN reaches OUT at 0.9e-9
.subckt column_amp VDD VSS IN OUT
Rload VDD OUT 100k
Gm OUT VSS IN VSS 9f
Cload OUT VSS 1p
.ends column_amp
