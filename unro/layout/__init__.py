"""CDL to layout: stage and gate-matrix placers, the grid router, the post-pass (rails, wells,
implants, flares) and the LEF. In: a cell definition. Out: GDS, LEF."""
