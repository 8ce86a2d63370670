* unro12t_rlat_x1: reset latch, transparent while G is high, R high clears Q (and holds it clear).
* m = !D through a clocked inverter; qi = NOR(m, R); a clocked inverter feeds !qi back to m. Q is
* qi through two inverters, so its load is outside the loop and every arc to Q ends in one clean
* inverter edge (a second NOR(m, R) as Q fell through its R nfet first and its m nfet once the loop
* had flipped: a kink in the clear arc's fall slew that moved with the load).
.SUBCKT unro12t_rlat_x1 D G R Q VGND VNB VPB VPWR
XMN0 gb G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 gb G VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMN1 n0 G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 m D n0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 p0 gb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMP2 m D p0 VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMN3 qi m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 qi R VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 p1 R VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMP4 qi m p1 VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMN5 n2 gb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 m qi n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 p2 G VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMP6 m qi p2 VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMN7 qb qi VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 qb qi VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMN8 Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 Q qb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
.ENDS
