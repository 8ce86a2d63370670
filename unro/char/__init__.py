"""Characterisation on extracted netlists in ngspice: NLDM tables, sequential and tri-state arcs,
codes, the vernier pair, the flare estimator. In: GDS. Out: per-corner results (build/char)."""
