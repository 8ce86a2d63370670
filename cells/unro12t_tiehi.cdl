* unro12t_tiehi: the nfet is diode-connected and holds net lo at VGND; lo turns the pfet on, HI = VPWR.
.SUBCKT unro12t_tiehi HI VGND VNB VPB VPWR
XMN0 lo lo VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP0 HI lo VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
.ENDS
