* white-noise stand-in for the column amplifier: R C at half the CDS interval
.subckt column_amp VDD VSS IN OUT
Rload VDD OUT 100k
Gm OUT VSS IN VSS 80u
Cload OUT VSS 20p
.ends column_amp
