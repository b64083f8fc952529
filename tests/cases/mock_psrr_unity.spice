* ideal stand-in for the column amplifier: VDD reaches OUT at unity
.subckt column_amp VDD VSS IN OUT
Rload VDD OUT 100k
Gm OUT VSS IN VSS 80u
Cload OUT VSS 1p
.ends column_amp
