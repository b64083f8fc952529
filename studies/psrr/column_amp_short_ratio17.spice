* Column amplifier with M1 at L = 0.5 um and RD/RS = 17
* Committed schematic with M1 at half its length, and RD 34 and RS 2 units of 29.95 um, so RD keeps its 1018 um of poly
.subckt column_amp VDD VSS IN OUT
XM1 OUT IN S S sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=229.52 nf=8
XRS1 S RS1 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRS2 RS1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD1 OUT RD1 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD2 RD2 RD1 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD3 RD2 RD3 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD4 RD4 RD3 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD5 RD4 RD5 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD6 RD6 RD5 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD7 RD6 RD7 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD8 RD8 RD7 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD9 RD8 RD9 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD10 RD10 RD9 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD11 RD10 RD11 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD12 RD12 RD11 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD13 RD12 RD13 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD14 RD14 RD13 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD15 RD14 RD15 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD16 RD16 RD15 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD17 RD16 RD17 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD18 RD18 RD17 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD19 RD18 RD19 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD20 RD20 RD19 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD21 RD20 RD21 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD22 RD22 RD21 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD23 RD22 RD23 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD24 RD24 RD23 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD25 RD24 RD25 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD26 RD26 RD25 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD27 RD26 RD27 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD28 RD28 RD27 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD29 RD28 RD29 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD30 RD30 RD29 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD31 RD30 RD31 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD32 RD32 RD31 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD33 RD32 RD33 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRD34 VDD RD33 VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRDUM0 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRDUM1 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRDUM2 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XRDUM3 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=29.95
XCL OUT VSS sky130_fd_pr__cap_mim_m3_1 w=17.6 l=28.02
.ends column_amp
