* one-pole stand-in for the column amplifier whose OUT falls twice as slowly as it rises
.subckt column_amp VDD VSS IN OUT
Rload VDD OUT 100k
Gm OUT VSS IN VSS 80u
Cload OUT VSS 7.5p
* Charge a second 7.5 pF only while OUT falls
Bslow OUT VSS i = 7.5p * min(ddt(v(OUT)), 0)
.ends column_amp
