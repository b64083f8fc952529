* ideal stand-in for the column amplifier: a quadratic transfer, I = 15u + 80u x + 100u x^2 with x = V(IN) - 0.9
.subckt column_amp VDD VSS IN OUT
Rload VDD OUT 100k
Gcurve OUT VSS cur='15u + 80u * (V(IN) - 0.9) + 100u * (V(IN) - 0.9) * (V(IN) - 0.9)'
Cload OUT VSS 1p
.ends column_amp
