* one-pole stand-in for the column amplifier whose falling OUT step clips at 48.5 mV
.subckt column_amp VDD VSS IN OUT clip_rise=1 clip_fall=6.0625m
Rload VDD OUT 100k
Cload OUT VSS 7.5p
* Keep the reset level of IN on a node that drifts 2e-11 of a step in the window (R C of 1e6 s)
Rreset IN RESET 1g
Creset RESET VSS 1m
* Bias OUT near 1.3 V, and clip IN's swing from the reset level on each side
Bm OUT VSS i = 20u + 80u * max(min(v(IN) - v(RESET), clip_fall), -clip_rise)
.ends column_amp
