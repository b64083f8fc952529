* broken stand-in for the column amplifier: OUT is not a number in ac
.subckt column_amp VDD VSS IN OUT
Rload VDD OUT 100k
Gm OUT VSS IN VSS 80u
Cload OUT VSS 7.5p
* Take two series capacitors whose admittance overflows at 1 kHz, so that the solve gives NaN
Chuge OUT mid 1e306
Cfoot mid VSS 1e306
Rfoot mid VSS 1k
.ends column_amp
