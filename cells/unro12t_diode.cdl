* unro12t_diode: antenna diode for the router's antenna repair. Two gated diodes, each an off
* transistor whose drain is DIODE: the nfet's n+ drain in the p-well clamps DIODE below VGND, the
* pfet's p+ drain in the n-well clamps it above VPWR. Off transistors (gate on their own source
* rail) rather than a diode device keep the family to nfet_01v8/pfet_01v8 only.
.SUBCKT unro12t_diode DIODE VGND VNB VPB VPWR
XMN0 DIODE VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP0 DIODE VPWR VPWR VPB sky130_fd_pr__pfet_01v8 w=1.60 l=0.15
.ENDS
