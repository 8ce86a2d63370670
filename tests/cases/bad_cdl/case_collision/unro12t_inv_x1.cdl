* A net named like a port but in another case: SPICE joins them, so the CDL is refused.
.SUBCKT unro12t_inv_x1 A Y VGND VNB VPB VPWR
XMN0 y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
.ENDS
