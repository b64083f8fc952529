* Written by mulcas netlist from specs/buffer_shaper.spec; do not edit
.subckt shaper_bias VDD VSS PR NB
* Delta V_BE core, the pair's drains held level by MC1 and MC2
XQ1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8
XRREF1 S2 RREF1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=131.565
XRREF2 RREF1 EN VSS sky130_fd_pr__res_xhigh_po_0p35 l=131.565
XMN1 NG NG E1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 B NG S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC1 A A NG VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMC2 PG A B VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP1 D1 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ1 A PC D1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 D2 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ2 PG PC D2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cascode gate, a long pfet diode on a copy of I_ref
XMB PC PC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN5 PC NX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Reset gate, I_ref into K copies of MR as a diode
XMP3 D3 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ3 NT PC D3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 NT NT NX VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 NX NX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 NY NX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC4 PR NT NY VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD PR PR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1000
* Sink gate and its filter
XMP4 D4 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=76
XMQ4 NBD PC D4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=76
XMNB NBD NBD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
XRF1 NBD RF1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=148.49
XRF2 RF1 RF2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=148.49
XRF3 RF2 RF3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=148.49
XRF4 RF3 RF4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=148.49
XRF5 RF4 NB VSS sky130_fd_pr__res_xhigh_po_0p35 l=148.49
XCF NB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Start-up, MS4 and MS5 pull PG and PC down until MS3 senses the core current
XMS1 J1 NB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 J NB J1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3 J NX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS4 PG J VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS5 PC J VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends shaper_bias
