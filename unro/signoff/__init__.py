"""Sign-off of built cells: DRC contexts and arrays, LVS, invariants, the LEF and source-side checks,
balance, the XOR against the kit. In: GDS and LEF. Out: per-cell results, reports/cells.md."""
