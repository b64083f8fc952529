* dead stand-in for the column amplifier: OUT never moves with IN
.subckt column_amp VDD VSS IN OUT
Rload VDD OUT 100k
Cload OUT VSS 1p
.ends column_amp
