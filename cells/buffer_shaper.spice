* Written by mulcas netlist from specs/buffer_shaper.spec; do not edit
.subckt buffer_shaper VDD VSS IN OUT PR NB
* Buffer follower and its sink
XMSF VDD IN BUF VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1 BUF NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* High-pass, top plate on HP
XCHP HP BUF sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XRHP1 HP RHP1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=124.44
XRHP2 RHP1 RHP2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=124.44
XRHP3 RHP2 RHP3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=124.44
XRHP4 RHP3 RHP4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=124.44
XRHP5 RHP4 VDD VSS sky130_fd_pr__res_xhigh_po_0p35 l=124.44
* Low-pass follower, its sink and load
XMLP VDD HP OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.49 l=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56
XMK2 OUT NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCLP OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* Reset pfet, gate from the tracking bias
XMR IN PR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends buffer_shaper
