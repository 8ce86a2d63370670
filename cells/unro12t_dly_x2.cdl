* unro12t_dly_x2: tri-state inverter delay unit, two fingers of each device.
.SUBCKT unro12t_dly_x2 A EN ENB Y VGND VNB VPB VPWR
XMN0 n1 EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.57 l=0.15
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.57 l=0.15
XMN2 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.57 l=0.15
XMN3 n1 EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.57 l=0.15
XMP0 p1 ENB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMP1 Y A p1 VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMP2 Y A p1 VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMP3 p1 ENB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
.ENDS
