# Layer and via RC for estimate_parasitics. unro12t uses the sky130hd tech LEF, so the same metal
# stack: read sky130hd's own file from the flow install at run time (not copied).
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
