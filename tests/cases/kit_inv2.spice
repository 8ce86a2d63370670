* Hand-written reference schematic for the kit's sky130_fd_sc_hd__inv_2, used to check the
* Magic extraction + netgen LVS wrappers (tests/test_tools.py). W/L in microns, as Magic's
* ext2spice writes them (the kit's combined ngspice models run with .option scale=1.0u).
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
