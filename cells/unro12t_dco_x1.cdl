* unro12t_dco_x1: DCO stage: inverter on A starved on each rail by two always-on fingers,
* one fine finger (FE) and three coarse fingers (CE). Enabling adds current: a fine or a coarse
* delay step, the coarse the larger. The switching pfet (XMP2) is 1.12 um, a little under the
* starving fingers' 1.16: at 1.16 the fastest code (CE = FE = 1) rose too fast at light load
* (tpLH/tpHL 0.897 at 10 ps, 1 fF); at 1.12 every code is 0.92..1.03 at 1 and 8 fF.
.SUBCKT unro12t_dco_x1 A CE FE Y VGND VNB VPB VPWR
XMN0 feb FE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 feb FE VPWR VPB sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
XMN1 ceb CE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 ceb CE VPWR VPB sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
XMN2 Y A ns VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 Y A ps VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN3 ns VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 ps VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
XMN4 ns VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 ps VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
XMN5 ns FE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 ps feb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
XMN6 ns CE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 ps ceb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
XMN7 ns CE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 ps ceb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
XMN8 ns CE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 ps ceb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
.ENDS
