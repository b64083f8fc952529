* white-noise stand-in for the column amplifier: one pole far faster than the CDS interval
.subckt column_amp VDD VSS IN OUT
Rload VDD OUT 100k
Gm OUT VSS IN VSS 80u
Cload OUT VSS 1p
Cgd IN OUT 0.05p
.ends column_amp
