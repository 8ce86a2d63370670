* bad input: a device line with a net missing and a width that is not a number
.SUBCKT unro12t_inv_x1 A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR sky130_fd_pr__pfet_01v8 w=1.4o l=0.15
.ENDS
