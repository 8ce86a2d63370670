* unro12t_nand2_x1: NAND2, the DCO ring's start gate. Each series nfet is two fingers so the stack
* pulls down as hard as one pfet pulls up. Widths in um, per finger.
.SUBCKT unro12t_nand2_x1 A B Y VGND VNB VPB VPWR
XMN0 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.53 l=0.15
XMN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.53 l=0.15
XMN2 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.53 l=0.15
XMN3 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.53 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
.ENDS
