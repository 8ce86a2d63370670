* unro12t_csdly_x1: current-starved delay stage, 3-bit binary code S2..S0. The inverter on A
* draws its current through a starving network on each rail: one always-on finger plus 1, 2 and 4
* fingers switched by S0, S1, S2 (their complements made locally). Code 0 is the slowest.
* Balance: the starving pfets are sized against the starving nfets (heavy loads), the inverter's
* own pfet against its nfet (light loads). The pfet stack node ps carries the drains of eight wide
* pfets, and its charge, shared onto Y in the first picoseconds of a rising edge, made light-load
* rises fast (tpLH/tpHL 0.86 at 1 fF); two pfets gated by ns (sources and drains on VPWR, on while
* ns is low) give ns a matching store of charge.
.SUBCKT unro12t_csdly_x1 A S0 S1 S2 Y VGND VNB VPB VPWR
XMN0 s0b S0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 s0b S0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMN1 s1b S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 s1b S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMN2 s2b S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 s2b S2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMN3 Y A ns VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 Y A ps VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMN4 ns VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 ps VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMN5 ns S0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 ps s0b VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMN6 ns S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 ps s1b VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMN7 ns S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 ps s1b VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMN8 ns S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 ps s2b VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMN9 ns S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 ps s2b VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMN10 ns S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP10 ps s2b VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMN11 ns S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP11 ps s2b VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMC0 VPWR ns VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMC1 VPWR ns VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
.ENDS
