* unro12t_tielo: the pfet is diode-connected and holds net hi at VPWR; hi turns the nfet on, LO = VGND.
.SUBCKT unro12t_tielo LO VGND VNB VPB VPWR
XMN0 LO hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP0 hi hi VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
.ENDS
