* ideal stand-in for the column amplifier: supply current rises with IN
.subckt column_amp VDD VSS IN OUT
Rload VDD OUT 100k
Gm OUT VSS IN VSS 80u
Cload OUT VSS 1p
Cgs IN VSS 0.2p
Cgd IN OUT 0.05p
.ends column_amp
