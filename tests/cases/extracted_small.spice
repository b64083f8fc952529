* small extracted netlist for the wiring reader
.subckt amp VDD VSS IN OUT
X0 OUT IN s s sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4
Cw0 IN OUT 1.0e-15
Cw1 OUT VSS 2.5e-15
Cw2 OUT net_1_2_3 0.25e-15
Cw3 net_4_5_6 OUT 0.25e-15
Cw4 VDD VSS 9e-15
.ends amp
