* bad input: a resistor is not one of the two allowed devices
.SUBCKT unro12t_inv_x1 A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.40 l=0.15
XR0 Y VGND VNB VNB sky130_fd_pr__res_generic_po w=0.33 l=1
.ENDS
