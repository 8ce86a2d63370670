* unro12t_vdly_fast: fast element of the vernier pair: x1 inverter into x2 inverter.
.SUBCKT unro12t_vdly_fast A Y VGND VNB VPB VPWR
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMN1 Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP1 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMN2 Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP2 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
.ENDS
