* Column amplifier with a filtered RD supply
* Committed schematic with RD split into RF (3 units, VDD to VF) and RD (20 units, VF to OUT), and CF on VF
.subckt column_amp VDD VSS IN OUT
XM1 OUT IN S S sky130_fd_pr__nfet_g5v0d10v5 l=1 w=229.52 nf=8
XRS1 S RS1 VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRS2 RS1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRD1 OUT RD1 VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRD2 RD2 RD1 VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRD3 RD2 RD3 VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRD4 RD4 RD3 VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRD5 RD4 RD5 VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRD6 RD6 RD5 VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRD7 RD6 RD7 VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRD8 RD8 RD7 VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRD9 RD8 RD9 VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRD10 RD10 RD9 VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRD11 RD10 RD11 VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRD12 RD12 RD11 VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRD13 RD12 RD13 VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRD14 RD14 RD13 VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRD15 RD14 RD15 VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRD16 RD16 RD15 VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRD17 RD16 RD17 VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRD18 RD18 RD17 VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRD19 RD18 RD19 VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRD20 VF RD19 VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRF1 VF RF1 VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRF2 RF1 RF2 VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRF3 RF2 VDD VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRDUM0 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRDUM1 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRDUM2 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRDUM3 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XRDUM4 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=44.28
XCL OUT VSS sky130_fd_pr__cap_mim_m3_1 w=17.6 l=28.02
XCF1 VF VSS sky130_fd_pr__cap_mim_m3_1 w=17.6 l=30
XCF2 VF VSS sky130_fd_pr__cap_mim_m3_1 w=17.6 l=30
XCF3 VF VSS sky130_fd_pr__cap_mim_m3_1 w=17.6 l=30
XCF4 VF VSS sky130_fd_pr__cap_mim_m3_1 w=17.6 l=30
XCF5 VF VSS sky130_fd_pr__cap_mim_m3_1 w=17.6 l=30
XCF6 VF VSS sky130_fd_pr__cap_mim_m3_1 w=17.6 l=30
XCF7 VF VSS sky130_fd_pr__cap_mim_m3_1 w=17.6 l=30
XCF8 VF VSS sky130_fd_pr__cap_mim_m3_1 w=17.6 l=30
XCF9 VF VSS sky130_fd_pr__cap_mim_m3_1 w=17.6 l=30
XCF10 VF VSS sky130_fd_pr__cap_mim_m3_1 w=17.6 l=30
.ends column_amp
