* unro12t_tap: no devices. An empty .SUBCKT, as the kit ships its tap and fill cells, so that LVS
* of a block that places it has a reference for it.
.SUBCKT unro12t_tap VGND VNB VPB VPWR
.ENDS
