* stiff stand-in for the column amplifier: VDD reaches OUT at 0.9e-9
.subckt column_amp VDD VSS IN OUT
Esupply top VSS VDD VSS 0.9n
Rload top OUT 100k
Gm OUT VSS IN VSS 80u
Cload OUT VSS 1p
.ends column_amp
