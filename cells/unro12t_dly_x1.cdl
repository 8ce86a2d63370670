* unro12t_dly_x1: tri-state inverter delay unit. EN high (ENB low) drives Y = !A; else Y floats.
* The enable devices sit on the rails, the data devices next to Y. Widths in um, per finger.
.SUBCKT unro12t_dly_x1 A EN ENB Y VGND VNB VPB VPWR
XMN0 n1 EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.57 l=0.15
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.57 l=0.15
XMP0 p1 ENB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMP1 Y A p1 VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
.ENDS
