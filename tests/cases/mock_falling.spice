* ideal stand-in for the column amplifier: supply current falls as IN rises
.subckt column_amp VDD VSS IN OUT
Rload VDD OUT 100k
Gm OUT VSS IN VSS 80u
Cload OUT VSS 1p
Gside VDD VSS cur='200u * (2 - V(IN))'
.ends column_amp
