* unro12t_mux2_x1: 2:1 delay-tap mux, Y = S ? A1 : A0. Two tri-state inverters share node m,
* an inverter restores the polarity; S is inverted locally. Widths in um, per finger.
.SUBCKT unro12t_mux2_x1 A0 A1 S Y VGND VNB VPB VPWR
XMN0 sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP0 sb S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMN1 n0 sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMN2 m A0 n0 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP1 p0 S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMP2 m A0 p0 VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMN3 n1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMN4 m A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP3 p1 sb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMP4 m A1 p1 VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMN5 Y m VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP5 Y m VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
.ENDS
