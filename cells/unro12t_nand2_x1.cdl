* unro12t_nand2_x1: NAND2, the DCO ring's start gate, balanced over slew as well as load.
* A plain NAND's series nfets are relatively stronger near the switching point than under a full
* step, so its tpLH/tpHL grows with input slew (1.36 at 0.28 ns). Here each pull-up is itself a
* stack, the switching pfet under an always-on pfet (gate on VGND), so both networks are stacks
* and move together. Every pfet has one width (one diffusion), so the inputs differ in the nfet
* stack only: A (top) has two fingers, B (bottom) one, which brings A's ratio up to B's.
* Widths in um, per finger.
.SUBCKT unro12t_nand2_x1 A B Y VGND VNB VPB VPWR
XMN0 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 pa A Y VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMP1 pa VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMP3 pb B Y VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
XMP5 pb VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
.ENDS
