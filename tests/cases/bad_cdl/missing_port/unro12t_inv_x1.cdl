* bad input: the output Y is not a port
.SUBCKT unro12t_inv_x1 A VGND VNB VPB VPWR
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.40 l=0.15
.ENDS
