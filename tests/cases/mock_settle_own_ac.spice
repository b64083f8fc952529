* garbled stand-in for the column amplifier: OUT answers an AC source of its own and never IN
.subckt column_amp VDD VSS IN OUT
Rload VDD OUT 100k
Cload OUT VSS 7.5p
Vown own VSS dc 0 ac 1
Gm OUT VSS own VSS 80u
.ends column_amp
