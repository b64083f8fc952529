* one-pole stand-in for the column amplifier: R C of 0.75 us, near the schematic's pole
.subckt column_amp VDD VSS IN OUT
Rload VDD OUT 100k
Gm OUT VSS IN VSS 80u
Cload OUT VSS 7.5p
.ends column_amp
