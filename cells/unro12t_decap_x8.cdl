* unro12t_decap_x8: 8 nfets gated by VPWR with drain and source on VGND, 8 pfets gated by VGND with
* drain and source on VPWR: gate-oxide capacitance VPWR-VGND. One finger a site, widths as the inverters'.
.SUBCKT unro12t_decap_x8 VGND VNB VPB VPWR
XMN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMN1 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMN2 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP2 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMN3 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP3 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMN4 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP4 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMN5 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP5 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMN6 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP6 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMN7 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP7 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
.ENDS
