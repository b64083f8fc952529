* one-pole stand-in for the column amplifier whose OUT rises twice as slowly as it falls
.subckt column_amp VDD VSS IN OUT
Rload VDD OUT 100k
Gm OUT VSS IN VSS 80u
Cload OUT VSS 7.5p
* Charge a second 7.5 pF only while OUT rises
Bslow OUT VSS i = 7.5p * max(ddt(v(OUT)), 0)
.ends column_amp
