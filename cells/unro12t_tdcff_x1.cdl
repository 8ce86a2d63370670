* unro12t_tdcff_x1: TDC sampling flip-flop, rising CLK. Clocked-inverter (C2MOS) master and slave
* with clocked feedback; local clock buffers ckb = !CLK, ck = CLK. Q has an inverter of its own, so
* its load is outside the slave's loop. Widths in um, per finger.
.SUBCKT unro12t_tdcff_x1 CLK D Q VGND VNB VPB VPWR
XMN0 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMN1 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMN2 n0 ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 m1 D n0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 p0 ck VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMP3 m1 D p0 VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMN4 m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMN5 n1 ck VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 m1 m2 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 p1 ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMP6 m1 m2 p1 VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMN7 n2 ck VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 s1 m2 n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 p2 ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMP8 s1 m2 p2 VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMN9 sq s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 sq s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMN10 n3 ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 s1 sq n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP10 p3 ck VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMP11 s1 sq p3 VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMN12 Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP12 Q s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
.ENDS
