# Power grid for unro12t blocks.
#
# Cells carry VPWR/VGND as 0.48 um met1 rails at the row edges (and li1 under them); VPB/VNB are
# their well pins. followpins draws met1 over the rails; met4 vertical stripes tie the rows
# together and are the block's power pins (-pins met4), so a parent can drop vias onto them.
# met5 is left to the parent.

####################################
# global connections
####################################
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

####################################
# voltage domains
####################################
set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}

####################################
# standard cell grid
####################################
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {27.140} -offset {13.570}
add_pdn_connect -grid {grid} -layers {met1 met4}
