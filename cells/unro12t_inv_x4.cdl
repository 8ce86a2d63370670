* unro12t_inv_x4: hand-written schematic, the LVS reference. Widths in um, per finger.
.SUBCKT unro12t_inv_x4 A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
.ENDS
