* Stand-in buffer-shaper and bias cell of ideal elements, whose figures are known by hand
.subckt buffer_shaper VDD VSS IN OUT PR NB
* Buffer of gain 0.8 with no supply current
Ebuf BUF VSS IN VSS 0.8
* High-pass of 5 MOhm and 200 fF, 1 us
CHP HP BUF 200f
RHP HP VDD 5meg
* Low-pass of 10 uS on 1 pF, 0.1 us, unity gain
Glp VSS OUT HP OUT 10u
CLP OUT VSS 1p
* Reset resistance, the gate's own capacitance and 1.5 uA from VDD
RR IN VDD 1g
CIN IN VSS 0.5f
Iload VDD VSS 1.5u
.ends buffer_shaper

.subckt shaper_bias VDD VSS PR NB
EPR PR VSS VDD VSS 0.8
ENB NB VSS VDD VSS 0.4
* Core resistor voltage of 54 mV at full supply, lagging the supply by 2 us
Bcore K VSS v = 0.054 * v(VDD) / 3.3
Rcore K S2 2meg
Ccore S2 VSS 1p
Ven EN VSS 0
* Pair voltage equal to the core resistor voltage once it settles
Be1 E1 VSS v = 0.054 * v(VDD) / 3.3
.ends shaper_bias
