"""What the flow reads: the cell registry (cells/library.toml), the hand-written CDL and the logic
they imply. In: cells/. Out: cell definitions, schematics, functions and arcs."""
