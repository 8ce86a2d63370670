* unro12t_vdly_slow: slow element of the vernier pair: two minimum-width inverters (same Wp/Wn).
.SUBCKT unro12t_vdly_slow A Y VGND VNB VPB VPWR
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMN1 Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
.ENDS
