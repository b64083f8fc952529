* Column amplifier at RD/RS = 12
* Committed schematic with RD 24 and RS 2 units of 42.44 um, so RD keeps its 1018 um of poly
.subckt column_amp VDD VSS IN OUT
XM1 OUT IN S S sky130_fd_pr__nfet_g5v0d10v5 l=1 w=229.52 nf=8
XRS1 S RS1 VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRS2 RS1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRD1 OUT RD1 VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRD2 RD2 RD1 VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRD3 RD2 RD3 VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRD4 RD4 RD3 VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRD5 RD4 RD5 VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRD6 RD6 RD5 VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRD7 RD6 RD7 VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRD8 RD8 RD7 VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRD9 RD8 RD9 VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRD10 RD10 RD9 VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRD11 RD10 RD11 VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRD12 RD12 RD11 VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRD13 RD12 RD13 VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRD14 RD14 RD13 VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRD15 RD14 RD15 VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRD16 RD16 RD15 VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRD17 RD16 RD17 VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRD18 RD18 RD17 VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRD19 RD18 RD19 VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRD20 RD20 RD19 VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRD21 RD20 RD21 VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRD22 RD22 RD21 VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRD23 RD22 RD23 VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRD24 VDD RD23 VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRDUM0 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRDUM1 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRDUM2 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XRDUM3 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=42.44
XCL OUT VSS sky130_fd_pr__cap_mim_m3_1 w=17.6 l=28.02
.ends column_amp
